# Shielded strap tile

The shielded strap carries an RF or bias net between the driver's tiles with a grounded shield line on each side of it, and with a grounded plane below it where the dict asks. The shields are tied to each other at both ends of the strap, so that the return current of the strap has a short path at either end. The tile draws metal and vias alone and places no device. doc/tiles.md gives the build path that every tile shares.

## Layout

The strap runs in x from the cell's origin for its length, on the metal that the dict names, with its lower edge at y = 0. Each shield runs beside it at the given spacing, on the same metal and for the same length. Without a plane, one bridge on the metal below the strap crosses under each end, as wide in x as a shield, and a via box over each shield joins the shield to the bridge. With a plane, the plane spans both shields' outer edges on its own level for the whole length, a strip of every level between the plane and the strap runs under each shield, and one via box a level joins them along the whole length. Each via box is one box that Magic cuts into an array. TopVia1's boxes sit 0.32 um inside the shield, because TopVia1 needs that much more TopMetal1 round its cuts than the cut's border gives.

| port | net |
|---|---|
| strap | the strap, labelled at both ends and a port at its start |
| vss | the shields, their bridges or via walls, and the plane, a port at the lower shield's start |

## Dict

| key | meaning | accepted |
|---|---|---|
| metal | level of the strap and the shields | 2 (Metal2) to 5 (Metal5), 6 (TopMetal1), 7 (TopMetal2) |
| width | strap width, um | the level's least width (0.2 um, 1.64 um on TopMetal1, 2 um on TopMetal2) to 20 um |
| length | strap length, um | 10 to 2000 um, at least four shield widths |
| spacing | space from the strap to each shield, um | the level's least space beside these lines, to 20 um |
| shield | width of each shield, um | the level's least width to 20 um |
| plane | level of the plane below, optional | 1 to one level under the strap |

The least space is 0.21 um on Metal2 to Metal5, 0.24 um beside a line wider than 0.39 um (Mn.e) and 0.6 um beside one of 10 um or more (Mn.f), 1.64 um on TopMetal1 and 2 um on TopMetal2. Every length is on the 5 nm grid. Metal1 is refused, because the bridges need a metal below the strap. Every least width holds one cut of each via level that its ties use, so no check of the ties is needed. The tile refuses a missing key, an unknown key, a value that is not a number and each value outside these ranges, with a message that names the key.

## Swept set

The swept set holds a bias strap on Metal3 and an RF strap on TopMetal2, each at two lengths, one length of each over a plane.

| point | metal | width | spacing | shield | length | plane |
|---|---|---|---|---|---|---|
| shielded_strap_m3_l50_p1 | Metal3 | 1 um | 1 um | 1 um | 50 um | Metal1 |
| shielded_strap_m3_l400 | Metal3 | 1 um | 1 um | 1 um | 400 um | none |
| shielded_strap_tm2_l50 | TopMetal2 | 4 um | 3 um | 3 um | 50 um | none |
| shielded_strap_tm2_l400_p5 | TopMetal2 | 4 um | 3 um | 3 um | 400 um | Metal5 |

## Capacitance

The bench drives every strap point with 1 V at 1 MHz against vss on the netlist that signoff extracts, and it takes the strap's capacitance from the source's current. signoff ties the substrate of a cell that has no tap to ground, so the figure holds the strap's capacitance to the shields, the plane and the substrate alike. In the driver the guard rings tie the substrate to vss, so that is the load that the strap puts on its net.

meltap::shielded_strap::capacitance gives the hand value from the kit's ITF stack (libs.tech/parasitics/itf/sg13g2_typ.itf). It stacks the dielectrics from the bottom, stands each conductor on the dielectric below it, and measures heights from the foot of Activ, where the ITF puts the substrate's surface. The hand value is the sum of four terms.

| term | model |
|---|---|
| above the strap | the conformal map of coplanar strips of zero thickness in a half space, with shields of finite width, 2 e K(k)/K(k') with k = a/b ((1 - b²/c²)/(1 - a²/c²))^1/2 |
| below the strap | the same map over a ground at the plane's top or the substrate's surface, with k = tanh(πa/2h)/tanh(πb/2h) |
| sidewalls | two parallel plates, 2 e t/s |
| bridges | the strap's plates over the two bridges, 2 e w w_s/d, without a plane only |

Here w is the strap width, a half of it, b is a plus the spacing s, c is b plus the shield width w_s, h is the height of the strap's bottom over the ground, t is the strap's thickness and d the gap from a bridge's top to the strap's bottom. The permittivity above is the mean over one spacing's height above the strap, so that the TopMetal2 strap sees its 0.4 um of nitride and then air. Below the strap the permittivity is the stack's in series, and beside it the mean over the strap's thickness.

The conformal terms treat the metal as infinitely thin, and the sidewall plates are added to them, so the field at the edges is counted twice and the hand value lies above the extraction, most for a strap over the substrate. The row strap_capacitance holds the extracted value within 30 % of the hand value. That band holds the model's error, and it fails a capacitance of half or twice the hand value at every point. The fault strap_spacing_halved draws the shields at half the dict's spacing, which puts the Metal3 straps 41 % and 64 % above the hand value, and the row must fail.

## LVS

signoff's LVS refuses a cell that is metal alone ("the schematic holds no device"), and the kit's KLayout LVS deck extracts no circuit from it to compare. signoff/pending keeps the straps' LVS open in a 'tool:' row, and `make layout-check` stands in. The layout check compares the nets of a layout that holds only metal and vias with the ports of its schematic. Every piece of metal must lie on a net that carries a label, each port's label must lie on one net, and no net may carry two labels (doc/layout_check.md, "Metal alone").

## Results

The figures come from `make test`, whose `signoff run signoff/tiles.toml` ran on the working copy that was then committed unchanged as cf11274. Every point passed DRC and its layout check, and the fault strap_spacing_halved made the row fail. The extraction is the same at every corner, so each figure holds at all three.

| point | area | hand value | extracted | against the hand value |
|---|---|---|---|---|
| shielded_strap_m3_l50_p1 | 250 um2 | 6.81 fF | 6.83 fF | +0.3 % |
| shielded_strap_m3_l400 | 2,000 um2 | 51.38 fF | 40.30 fF | -21.6 % |
| shielded_strap_tm2_l50 | 800 um2 | 7.60 fF | 6.53 fF | -14.1 % |
| shielded_strap_tm2_l400_p5 | 6,400 um2 | 61.50 fF | 61.53 fF | +0.04 % |

## Tests

tests/test_shielded_strap.tcl holds each refusal with a case just past its limit, a missing key, an unknown key and a garbled value. It holds the stack's heights to the ITF's thicknesses summed by hand, and refuses a missing stack file, a layer without its thickness, a dielectric without its permittivity, an unparsed layer line and a stack without Activ. It compares the hand value of two points with a calculation written in the test, whose elliptic integrals come from the arithmetic-geometric mean rather than from tcllib. It runs the bench's own measure on an ideal capacitor at the hand value, 30 % above it, twice it and half of it.
