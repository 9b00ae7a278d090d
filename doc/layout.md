# OTA core layout

The OTA core (cell ota_core, with input_pair, super_diode, output_stage and trim_dac inside it) is
drawn by one gdstk script, layout/ota_core.py, from thin-oxide sg13_lv MOS and rhigh units. Every
device is drawn from polygons that follow the kit's rules, and every net is wired on the rows, tracks and
spines that the script lays out, so a change of a device size in the table at the top of the script is
placed and wired again without further edits.

![OTA core layout](ota_core_layout.png)

## Floorplan

The cell is a stack of device rows, from the bottom:

| Row | Contents |
|---|---|
| 1, 3 | NMOS of the trim selectors: the sign inverter, each bit's decoder (NAND gates and inverters) and its strip of switches from the taps to its two gates, bits 4 to 2 in row 1 and bits 1, 0 and the rounding bit in row 3 |
| 2, 4 | The PMOS of the same selectors, on the trim supply vddt |
| 5 | The trim units on z, 32 inverter columns with a dummy column at each end |
| 6 | Their twin units on a, in the same plan |
| 7 | NMOS of the core: the aux amplifier and I6 on the a side of the I2 and I1 strips, I6' and its switch on the z side |
| 8 | PMOS of the core in the same order, then the PMOS of the copy of I6 on z, then the PMOS and mirrors of the output stage |
| 9 | The reference string (32 rhigh units of 0.5 by 16.9 um with a shorted dummy at each end), the park resistor (two such units), the NMOS of the copy of I6 on z and the NMOS of the output stage, with the output mirror's two unequal devices in strips of their own |

Each trim unit is drawn as an inverter column, the long NMOS (0.15/9.6 um) below and the PMOS
(0.25/1 um) above, with one poly joining the gates and the drains meeting on a Metal1 bar that
rises to the channel above. Each row of units is mirror-symmetric, so every bank of two or more
units has its centroid at the row's centre, and the LSB and the rounding unit, or their twins,
take the middle. The banks on z fill the lower row and their twins on a the row beside the core,
which keeps node a short. The dummy columns have their NMOS alone, every terminal on vss.

The input pair is interleaved in common centroid, I1 and I1' as two 0.5 um NMOS fingers each (ABBA)
and four 4 um PMOS fingers each (ABBAABBA), and I2 and I2' in the same way. Every one of these
strips ends in an off dummy finger at each end, on the a diffusion. The aux inverters are one
strip of I3 and I4 fingers, interdigitated, and one strip of I4' and I3', all from the same unit
finger.

The trim DAC's PMOS, its reference string and its well ties are on vddt, a supply of their own,
in wells apart from the core's. Substrate ties run in every NMOS run and well ties in every PMOS
run.

Every wire leaves its row on Metal1 for a Metal2 track in the channel above or below, and a net
that reaches more than one channel has one Metal3 spine. The unit gates are the exception: their
tracks run over the long NMOS channels of their own row. The nets of the super-diode loop (a, z,
n3 and bo) take the outermost tracks, z and a with an empty track inside each, and z takes a single
track in a channel that it reaches from both sides. Every port is labelled on its track or spine
in the top cell.

## Size

The cell measures 58.25 um by 109.29 um, which signoff reports as ota_core.area_um2 = 6366.1 um2
(`signoff run signoff/ota_core.toml` on commit 7ea7d21, which the clean-clone CI run repeats). That
is 14% less than the 7405.5 um2 of the first drawn core, against an aim of 4,000 um2. The copy of I6
on z was placed where it costs no routing track, its PMOS at the end of the core's part of row 8
and its NMOS in row 9, where the output stage's NMOS leave room. The aim was set for a DAC with one bank of units and one selector switch a bit. The
two-bank DAC has 64 long units and six switches and a decoder for each bit, and their wiring
channels take about half of the height.

## Rebuilding and checking

| Command | What it does |
|---|---|
| `python3 layout/ota_core.py` | writes build/gds/ota_core.gds and the picture above, and prints the size and the tie distances |
| `signoff extract signoff/ota_core.toml ota_core` | matches the layout with Magic and netgen in seconds, and writes build/extracted/ota_core.spice |
| `signoff run signoff/ota_core.toml` | runs the kit's DRC deck, the LVS, the extraction and the open-loop gain at the three corners |
| `make kit-lvs` | runs the kit's own KLayout LVS deck through layout/kit_lvs.sh, and exits 1 on a mismatch; `make test` runs it too |

The extraction keeps the schematic's net names with the instance path joined by an underscore, for
example xdiode_n3, xout_ga and xtrim_xb4_on_b, while the taps and unit gates carry the core's own names (trim_hi, trim_g4). The inner nodes of the string are merged by the
series reduction and keep Magic's names, and each rhigh body appears as a floating node that
signoff ties to ground through 1e15 ohm.

## Results

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck (`signoff run signoff/ota_core.toml`) | no violation |
| LVS, signoff (Magic and netgen) | match |
| LVS, the kit's KLayout deck (`make kit-lvs`, also in `make test`) | match |
| Planted layout fault input_pair_gates_abab (ABAB gate order in the input quad) | caught by the LVS |
| LU.b and wide-metal spacing, own measurement (`make rules`) | farthest N+ 11.15 um from a substrate tie against 20 um; no line wide enough to trigger a wide-metal rule |

The layout script prints its own estimate of the same tie distance (11.1 um for N+, 8.2 um for P+
to a well tie). The figures of the drawn core's rows at each corner are in the README, from the
clean-clone CI run.

The kit's deck runs in deep mode on a flattened copy of the schematic that layout/kit_lvs.sh
writes to build/kit_lvs/ota_core.cdl, because the deck reads no nested subcircuit parameters.
Note that run_lvs.py exits 0 on a mismatch too, so the script looks for the deck's match message
instead.

The extracted capacitance, wiring and junctions together, is about 44 fF on a, 52 fF on z, 17 fF on
b, 14 fF on n3 and 4 fF on bo (`signoff extract` on commit 7ea7d21, summed from the extracted
netlist). The schematic carries no estimated wire
load inside the core, because every bench simulates the extraction, and the super-diode loop's
margin over mismatch is the figure that the load on a sets.
