# Layouts

`make layout` runs Magic on four scripts, each of which writes one GDS file
in `build/gds/`. `ldo_core.tcl` and `ldo_bias.tcl` read the sizes in
`build/layout/ldo_core.tcl` (written from `designs/ldo.toml` by
`sneldo layout-params`); `ldo.tcl` reads the two GDS files they write. The
same three scripts draw the 3.3 V variant into `build/gds/ldo_3v3/` (see
The 3.3 V variant). Every device is drawn by the kit's generators
(`magic::gencell`); the topology follows `generators/ldo_core.py` and is
listed at the top of each cell's script. `bias_tree.tcl` reads both the sizes and the topology from
`build/layout/bias_tree.tcl` (written from `designs/bias_tree.toml` by
`sneldo tree-layout-params`).

| Cell | Script | Ports, in order |
|---|---|---|
| `ldo_core` | `ldo_core.tcl` | VIN VSS VREF FB VOUT IBIAS |
| `ldo_bias` | `ldo_bias.tcl` | VIN VSS IBIAS |
| `ldo` | `ldo.tcl` | VIN VSS VREF FB VOUT |
| `bias_tree` | `bias_tree.tcl` | VIN VSS IREF OUT0 to OUT7 |

| File | Draws |
|---|---|
| `primitives.tcl` | the sizes file and its flavour's rules, rectangles, via stacks, tap rings, HVI, labels, the places file, GDS |
| `devices.tcl` | MOS placement and pins, resistor chains (the bleeder RB, the reference's RQ and RT) |
| `rows.tcl` | rows of devices: placing them along x with trunks in the gaps, collecting their pins, drawing them in their rings |
| `channels.tcl` | metal3 routing channels and the trunks between them |
| `pass_device.tcl` | MP, its straps, buses, well and rings |
| `capacitors.tcl` | the MIM array, its plate joins and taps |
| `tree.tcl` | the bias tree's rows: matched rows with dummies, shared diffusion columns, tracks over the rows, lanes, tap straps |

Each cell's script also writes `build/layout/CELL.places.tcl`, where
`ldo.tcl` finds the ports, labelled nets and rings of the cells it places.

## ldo_core

Floor plan, bottom to top: NMOS gate channel, NMOS row in a P+ ring (VSS),
middle channel for every drain and source, PMOS row in an N-well with an N+
ring (VIN), PMOS gate channel, capacitor channel, two rows of MIM units. MP
lies right of the rows in its own N-well with its own N+ ring and a P+ ring;
the bleeder lies under it. The sink on VOUT (MKT to MKS) sits at the right
end of both rows, MKS next to the pass device; when the design file has no
sink, its devices and trunks are left out.

In a channel, tracks run on metal3; wires arrive from below on metal2 and
from above on metal4, so they cross freely.

The pass device's N+ tap ring is drawn by `pass_well_tap`, called alone on
one line of `ldo_core.tcl`; deleting that call leaves MP's well untapped, and
DRC fails (nwell.4).

## ldo_bias

The current reference is drawn as the core's rows are, bottom to top: the
CTAT resistor chain RT and the resistor chain RQ, each in its own P+ ring,
NMOS gate channel, NMOS row (MQ1, MQ2, MS2, MS1, MT0) in a P+ ring, middle
channel, PMOS row (MS4, MS3, MQ3, MQ4, MT1, MT2, MQ5) in an N-well with an
N+ ring, PMOS gate channel. A trunk in the NMOS row joins the bottom and
middle channels, one in the PMOS row the middle and top channels. RQ's start
and RT's end (ctat_source) rise on metal2 into the bottom channel. RT's
start takes VIN on metal2 from the left side of the PMOS ring, down over the
other rings. Metal1 straps tie RT's ring to RQ's and RQ's to the NMOS ring.
All three ports lie at the right end, VIN on the PMOS ring, VSS on the NMOS
ring and IBIAS at the end of its track in the middle channel. When the design
file has no start-up group (MS1 to MS4) or no CTAT branch (MT0 to MT2 and
RT), its devices, chain and trunks are left out.

MT1 and MT2 are pfet_01v8_lvt, drawn by the kit's generator with a pfetlvt
gate, and Magic writes their LVTN implant into the GDS. They share the row's
N-well, so their bodies are at VIN.

## ldo

The top cell holds one instance of each cell. The core sits at the origin.
The reference is turned a quarter clockwise and placed 2 um left of the
core, its lower end 2 um above the core's lower edge. Its top channel then
faces the core, and its ports come to its lower end. The kit cells that both
GDS files hold are read once (`gds noduplicates`). The kit names each
generated cell by a hash of its parameters, so equal names are equal
drawings.

| Net | Joined in the top cell on |
|---|---|
| VIN | metal1, straight from the reference's PMOS ring to the left side of the core's (the script stops if the two do not overlap in height) |
| VSS | metal1, from the reference's port down under the reference, then up into the left side of the core's NMOS ring |
| IBIAS | metal3, from the reference's port down and along to the core's IBIAS port |

The top cell's ports are labelled on metal drawn over the core's port
metal. In `build/extracted/ldo.spice`, which `signoff extract` writes, the
core's inner nets keep their plain names (vo1, vo2, diode2, mirror, vo1_low,
vbn), as the benches probe them (`xdut.vo1`), with no labels in the top cell.

To check: `signoff run signoff/ldo.toml --only drc,lvs,pex`, or
`signoff extract signoff/ldo.toml CELL` for a quick LVS of one cell.

## The 3.3 V variant

The variant `designs/ldo_3v3.toml` has the cells, topology and floor plan
of the 1.4 V design, with every transistor an nfet_g5v0d10v5 or
pfet_g5v0d10v5. Two environment variables point the scripts at its files;
each cell's places go beside the sizes file.

| Variable | Default | The variant's |
|---|---|---|
| `LAYOUT_SIZES` | `build/layout/ldo_core.tcl` | `build/layout/ldo_3v3/ldo_core.tcl` |
| `LAYOUT_GDS` | `build/gds` | `build/gds/ldo_3v3` |

To draw it by hand, write its sizes, then run the three scripts in order:

    sneldo layout-params designs/ldo_3v3.toml build/layout/ldo_3v3/ldo_core.tcl
    export LAYOUT_SIZES=build/layout/ldo_3v3/ldo_core.tcl LAYOUT_GDS=build/gds/ldo_3v3
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ldo_core.tcl < /dev/null

and likewise `ldo_bias.tcl`, then `ldo.tcl`.

The scripts take the flavour from the sizes, and stop on a mix of 1.8 V and
5 V transistors. The kit's generators draw each device in its flavour; the
flavour sets the rings and wells around them.

| Rule | 1.8 V | 5 V |
|---|---|---|
| Tap rings | standard taps | thick-oxide taps (mvpsubdiff, mvnsubdiff) |
| N-well past an N+ ring | 0.18 um | 0.33 um (diff/tap.19) |
| MP's P+ ring to its N-well | 0.4 um | 0.45 um, so 0.78 um to the N+ ring (diff/tap.20) |
| HVI | none | one rectangle over each ring, 0.215 um past its edge |

Magic writes HVNTM around the 5 V NMOS by itself. Its own HVI follows each
device's diffusion, and leaves notches under the 0.7 um of hvi.2a where
neighbours differ in width, so each ring and all inside it get one HVI
rectangle instead. The rectangles are Magic's mask hints (MASKHINTS_HVI),
noted in the places file as `hvi`; `ldo.tcl` gives them back to the cells it
reads, since Magic reads HVI from GDS only to find the thick-oxide devices.

To check: `signoff run signoff/ldo_3v3.toml --only drc,lvs`, and
`sneldo antenna --gds 'build/gds/ldo_3v3/{cell}.gds' --work build/antenna_3v3 ldo_core ldo_bias ldo`.

## bias_tree

The tree's rows are built from the devices and sizes in
`build/layout/bias_tree.tcl`, with no fixed device list. Floor plan, bottom
to top:

| Ring | Rows | Devices |
|---|---|---|
| P+ (VSS) | root | MR0 in the middle, the group copies around it, a dummy at each end |
| P+ (VSS) | bias | MNB, the root cascodes MRC, the MBN stack |
| N-well with N+ (VIN) | group0 | MP0 and its outputs, interleaved, a dummy at each end of each row |
| N-well with N+ (VIN) | group1, and so on | each further group likewise, above the last |
| N-well with N+ (VIN) | cascode | each group's MPC and MOC, then MBP and MBQ |

A matched device is split into equal units, pairs of fingers around their
drain with the sources outside, or single fingers when it has an odd
number. Neighbouring pairs share a source column, so that a row of them is
one diffusion; a single finger shares a column only where its neighbour's
net allows. A dummy has the width and length of its neighbour and shares
its outer column. Its gate and both its columns are on the rail, the gate
tied on metal1 to the outer column, and LVS drops it as a shorted device.

The root mirror and each group take as many rows as split each device's
units equally, the count that gives the smallest estimated area, which the
script prints. With the same share of each device in every row, each
device's centroid lies at the middle of its rows in y. In x, an even number
of rows alternates a symmetric order, each group's diode MPg (or the root's
MR0) in the very middle, with its mirror image. As many rows as devices,
with one unit of each device in each row, shift one order a place each row
(a Latin square), so that each device takes each place once. Rows holding an even share of
each device repeat the symmetric order. Other splits centre each device
only roughly. The script prints each row's order, with a dot where two
units share a column.

There are no channels. Each row's drain and source columns rise to metal3
tracks laid over the row itself, and each net's tracks, gate bars and port
meet on one vertical metal4 lane, which passes over the other rows. The
lowest row of a ring turns its gates up and the next down, so that
neighbouring rows face each other with their gate bars or with their
sources. Facing gate bars of one net are joined on metal1. Between
facing sources runs a tap strip with a metal1 strap on the rail, which also
keeps every P-diffusion within 15 um of an N-tap (LU.3). Rail columns go
straight to the strap or to the ring on metal1.

| Port | Drawn on |
|---|---|
| VIN | metal1, the PMOS ring's top side at the right end |
| VSS | metal1, the NMOS ring's bottom side at the right end |
| IREF | metal4, its lane's end at the bottom edge |
| OUT0 to OUT7 | metal4, their lanes' ends at the top edge |

When the design file has no cascodes (no MRC, MPC, MNB, MBP, MBQ or MBN),
the bias and cascode rows are left out, and the mirrors' drains join IREF,
the group nets and the outputs on their lanes.

To check: `signoff run signoff/bias_tree.toml --only drc,lvs`, and
`sneldo antenna bias_tree` for the antenna rules.

## Drawing rules of each part

### Devices

Each device is drawn by the kit's generator (magic::gencell) for its model, with no guard ring of its own; the rings are drawn around groups. A low-threshold PMOS needs l of at least 0.35 um, and mos_pins refuses a shorter one. A resistor chain's rows are joined at alternate ends on metal1, and the last row's free end is tied down to the chain's ring (VSS), except RT's, which `bleeder_draw ... free` leaves for ctat_source. The generator centres its drawing on the cell's origin, so a device is placed by its bounding box, and its pins are found from the kit's drawing rules: diffusion contacts 0.145 um from the gate edge, 0.17 um wide; gate contact centre 0.275 um (nfet) or 0.32 um (pfet) beyond the diffusion; fingers at a pitch of l + 0.29 um, drains on even columns from the left.

### Channels

A channel is a horizontal band of metal3 tracks, one net to a track. Wires reach a track from below on metal2 and from above on metal4, so a wire from below and one from above never meet but at their own track, wherever they cross. A trunk joins the tracks of one net in several channels: it leaves a channel upwards on metal4 and enters the next from below on metal2, changing layer just under that channel.

### Pass device

MP is one row of fingers from the kit's generator for its model, which must centre them where the straps expect, or the script stops. Drains (even columns) strap down on metal2 to the VOUT bus, sources strap up to the VIN bus; each bus is tripled on metal3 and metal4, some 0.02 ohm a square, since every milliohm along them costs 10 uV of dropout at 10 mA. Below 0.26 um the kit alternates the gate contacts between the top and the bottom of the fingers, and from 0.26 um it contacts each finger at both ends: a metal1 bar joins each row of contacts, and a link on the left joins the bars and takes vo2. Around the fingers lie an N+ tap ring tied to VIN (pass_well_tap), the device's own N-well, and a P+ ring tied to VSS.

### Capacitors

Every capacitor unit is one cap_mim_m3_1 cell on a grid of two rows. Units follow a serpentine (the lower row left to right, the upper row back), so that consecutive units are neighbours. Neighbours whose plates share a net are joined: bottom plates on metal3, top plates on metal5. Each capacitor is tapped from its first unit in the lower row, on metal4 down into the routing channel below the array.

The kit draws a unit of plate w by l as metal3 of (w + 1.86) by (l + 0.4), with the plate 0.2 um inside its lower left corner and the bottom plate's contact on its right. Its top plate contact and metal4 cover a central strip, contact_cover percent of the plate's width: Magic's extraction counts metal4 over metal3 through the capacitor (0.084 fF/um2, some 60 fF on each 27 um unit, in parallel with the unit and on vo1 and vo2), which the full cover would add.
