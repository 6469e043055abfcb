"""Tree mismatch draw table"""

import argparse
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
OUTPUT = re.compile(rf"^output_error_1v_pct = (?P<error>{NUMBER})$", re.M)
OUTPUTS = 8


class DrawError(Exception):
    """A run folder that does not hold a whole mismatch draw."""


def read_sample(path):
    """Each output's signed error at 1.0 V in one sample's run log."""
    if not path.is_file():
        raise DrawError(f"{path} is missing")
    text = path.read_text()
    errors = [float(match["error"]) for match in OUTPUT.finditer(text)]
    stray = [line for line in text.splitlines() if line.startswith("output_error_1v_pct") and not OUTPUT.fullmatch(line)]
    if stray:
        raise DrawError(f"{path}: can't parse {stray[0]!r}")
    if len(errors) != OUTPUTS:
        raise DrawError(f"{path}: {len(errors)} outputs, not {OUTPUTS}")
    return errors


def table(run, corner="tt"):
    """CSV text of every sample's outputs, in sample order."""
    folders = sorted(Path(run, "spec", "tree").glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise DrawError(f"{run}: no mismatch sample at {corner}")
    lines = ["sample,output,error_1v_pct"]
    for folder in folders:
        sample = int(folder.name.rsplit("_", 1)[1])
        for output, error in enumerate(read_sample(folder / "run.log")):
            lines.append(f"{sample},{output},{error:.6g}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/bias_tree", help="signoff's run folder of bias_tree")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()
    try:
        text = table(arguments.run)
    except DrawError as error:
        sys.exit(f"tree_draw: {error}")
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(f"tree_draw: wrote {text.count(chr(10)) - 1} outputs to {arguments.out}")


if __name__ == "__main__":
    main()
