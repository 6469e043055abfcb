# Layouts

`make layout` runs Magic on three scripts, each of which writes one GDS file
in `build/gds/`. `ldo_core.tcl` and `ldo_bias.tcl` read the sizes in
`build/layout/ldo_core.tcl` (written from `designs/ldo.toml` by
`sneldo layout-params`); `ldo.tcl` reads the two GDS files they write. Every
device is drawn by the kit's generators (`magic::gencell`); the topology
follows `generators/ldo_core.py` and is listed at the top of each cell's
script.

| Cell | Script | Ports, in order |
|---|---|---|
| `ldo_core` | `ldo_core.tcl` | VIN VSS VREF FB VOUT IBIAS |
| `ldo_bias` | `ldo_bias.tcl` | VIN VSS IBIAS |
| `ldo` | `ldo.tcl` | VIN VSS VREF FB VOUT |

| File | Draws |
|---|---|
| `primitives.tcl` | rectangles, via stacks, tap rings, labels, the places file, GDS |
| `devices.tcl` | MOS placement and pins, resistor chains (the bleeder RB, the reference's RQ and RT) |
| `rows.tcl` | rows of devices: placing them along x with trunks in the gaps, collecting their pins, drawing them in their rings |
| `channels.tcl` | metal3 routing channels and the trunks between them |
| `pass_device.tcl` | MP, its straps, buses, well and rings |
| `capacitors.tcl` | the MIM array, its plate joins and taps |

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

## Drawing rules of each part

### Devices

Each device is drawn by the kit's generator (magic::gencell) for its model, with no guard ring of its own; the rings are drawn around groups. A low-threshold PMOS needs l of at least 0.35 um, and mos_pins refuses a shorter one. A resistor chain's rows are joined at alternate ends on metal1, and the last row's free end is tied down to the chain's ring (VSS), except RT's, which `bleeder_draw ... free` leaves for ctat_source. The generator centres its drawing on the cell's origin, so a device is placed by its bounding box, and its pins are found from the kit's drawing rules: diffusion contacts 0.145 um from the gate edge, 0.17 um wide; gate contact centre 0.275 um (nfet) or 0.32 um (pfet) beyond the diffusion; fingers at a pitch of l + 0.29 um, drains on even columns from the left.

### Channels

A channel is a horizontal band of metal3 tracks, one net to a track. Wires reach a track from below on metal2 and from above on metal4, so a wire from below and one from above never meet but at their own track, wherever they cross. A trunk joins the tracks of one net in several channels: it leaves a channel upwards on metal4 and enters the next from below on metal2, changing layer just under that channel.

### Pass device

MP is one row of fingers from the kit's pfet generator. Drains (even columns) strap down on metal2 to the VOUT bus, sources strap up to the VIN bus; each bus is tripled on metal3 and metal4, some 0.02 ohm a square, since every milliohm along them costs 10 uV of dropout at 10 mA. Below 0.26 um the kit alternates the gate contacts between the top and the bottom of the fingers: a metal1 bar joins each row of contacts, and a link on the left joins the bars and takes vo2. Around the fingers lie an N+ tap ring tied to VIN (pass_well_tap), the device's own N-well, and a P+ ring tied to VSS.

### Capacitors

Every capacitor unit is one cap_mim_m3_1 cell on a grid of two rows. Units follow a serpentine (the lower row left to right, the upper row back), so that consecutive units are neighbours. Neighbours whose plates share a net are joined: bottom plates on metal3, top plates on metal5. Each capacitor is tapped from its first unit in the lower row, on metal4 down into the routing channel below the array.

The kit draws a unit of plate w by l as metal3 of (w + 1.86) by (l + 0.4), with the plate 0.2 um inside its lower left corner and the bottom plate's contact on its right. Its top plate contact and metal4 cover a central strip, contact_cover percent of the plate's width: Magic's extraction counts metal4 over metal3 through the capacitor (0.084 fF/um2, some 60 fF on each 27 um unit, in parallel with the unit and on vo1 and vo2), which the full cover would add.
