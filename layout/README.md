# ldo_core layout

`make layout` runs Magic on `ldo_core.tcl`, which reads the sizes in
`build/layout/ldo_core.tcl` (written from `designs/ldo.toml` by
`sneldo layout-params`) and writes `build/gds/ldo_core.gds`. Every device is
drawn by the kit's generators (`magic::gencell`); the topology follows
`generators/ldo_core.py` and is listed at the top of `ldo_core.tcl`.

| File | Draws |
|---|---|
| `ldo_core.tcl` | floor plan, connections, rings, labels, GDS |
| `primitives.tcl` | rectangles, via stacks, tap rings, port labels |
| `devices.tcl` | MOS placement and pins, the bleeder |
| `channels.tcl` | metal3 routing channels and the trunks between them |
| `pass_device.tcl` | MP, its straps, buses, well and rings |
| `capacitors.tcl` | the MIM array, its plate joins and taps |

Floor plan, bottom to top: NMOS gate channel, NMOS row in a P+ ring (VSS),
middle channel for every drain and source, PMOS row in an N-well with an N+
ring (VIN), PMOS gate channel, capacitor channel, two rows of MIM units. MP
lies right of the rows in its own N-well with its own N+ ring and a P+ ring;
the bleeder lies under it. The release clamp (MR1 to MR6) sits at the right
end of both rows, next to the pass device; when the design file has no
clamp, its devices and trunks are left out.

In a channel, tracks run on metal3; wires arrive from below on metal2 and
from above on metal4, so they cross freely.

The pass device's N+ tap ring is drawn by `pass_well_tap`, called alone on
one line of `ldo_core.tcl`; deleting that call leaves MP's well untapped, and
DRC fails (nwell.4).

To check: `signoff run signoff/ldo.toml --only drc,lvs,pex`, or
`signoff extract signoff/ldo.toml ldo_core` for a quick LVS.

## Drawing rules of each part

### Devices

Each device is drawn by the kit's generator (magic::gencell) with no guard ring of its own; the rings are drawn around groups. The generator centres its drawing on the cell's origin, so a device is placed by its bounding box, and its pins are found from the kit's drawing rules: diffusion contacts 0.145 um from the gate edge, 0.17 um wide; gate contact centre 0.275 um (nfet) or 0.32 um (pfet) beyond the diffusion; fingers at a pitch of l + 0.29 um, drains on even columns from the left.

### Channels

A channel is a horizontal band of metal3 tracks, one net to a track. Wires reach a track from below on metal2 and from above on metal4, so a wire from below and one from above never meet but at their own track, wherever they cross. A trunk joins the tracks of one net in several channels: it leaves a channel upwards on metal4 and enters the next from below on metal2, changing layer just under that channel.

### Pass device

MP is one row of fingers from the kit's pfet generator. Drains (even columns) strap down on metal2 to the VOUT bus, sources strap up to the VIN bus; each bus is tripled on metal3 and metal4, some 0.02 ohm a square, since every milliohm along them costs 10 uV of dropout at 10 mA. Below 0.26 um the kit alternates the gate contacts between the top and the bottom of the fingers: a metal1 bar joins each row of contacts, and a link on the left joins the bars and takes vo2. Around the fingers lie an N+ tap ring tied to VIN (pass_well_tap), the device's own N-well, and a P+ ring tied to VSS.

### Capacitors

Every capacitor unit is one cap_mim_m3_1 cell on a grid of two rows. Units follow a serpentine (the lower row left to right, the upper row back), so that consecutive units are neighbours. Neighbours whose plates share a net are joined: bottom plates on metal3, top plates on metal5. Each capacitor is tapped from its first unit in the lower row, on metal4 down into the routing channel below the array.

The kit draws a unit of plate w by l as metal3 of (w + 1.86) by (l + 0.4), with the plate 0.2 um inside its lower left corner and the bottom plate's contact on its right. Its top plate contact and metal4 cover a central strip, contact_cover percent of the plate's width: Magic's extraction counts metal4 over metal3 through the capacitor (0.084 fF/um2, some 60 fF on each 27 um unit, in parallel with the unit and on vo1 and vo2), which the full cover would add.
