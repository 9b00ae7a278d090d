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
| 1 | The reference string: 32 rhigh units of 0.5 um by 16.9 um in one row, joined end to end, with a shorted dummy at each end |
| 2 | The sign and bit selectors: each bit's inverter and switch pair, NMOS beside PMOS, every other bit mirrored so that neighbours share a tie and a well |
| 3, 4 | The NMOS trim units, upright, 32 to a row with a dummy at each end |
| 5, 6 | The PMOS trim units, in the same plan |
| 7 | The aux amplifier, the loads I6 and I6', the mirror pair I2 and I2', the input pair I1 and I1', and the output stage |

The binary banks (16, 8, 4, 2 and 1 units and the half unit on z) and the dummy bank on a (31 units
and a half unit) share one plan for the NMOS and PMOS units. The second row of each kind is the
point reflection of the first, so every bank of two or more units has its centroid at the centre of
the array. The single units (the LSB, the two half units and the 31st dummy unit) sit at the
centre. The shorted dummies at the row ends have their gates on the rail.

The input pair is interleaved in common centroid, I1 and I1' as two 0.5 um NMOS fingers each (ABBA)
and four 4 um PMOS fingers each (ABBAABBA). I2 and I2' are interleaved in the same way. The aux
inverters are placed in pairs, I3 beside I3' and I4 beside I4' (the primed devices 1.3 times longer), all in the same
orientation, and the four NMOS sit beside the four PMOS so that n3 and bo stay short.

Substrate ties run in every NMOS run and well ties in every PMOS run. The farthest N+ lies 8.5 um
from a substrate tie, against 20 um in LU.b, and the farthest P+ 7.2 um from a well tie.

Every wire leaves its row on Metal1 for a Metal2 track in the channel above or below, and a net
that reaches more than one channel has one Metal3 spine. The nets of the super-diode loop (a, z, n3
and bo) take the outermost tracks with an empty track inside each, because their wire load sets
the loop's poles. Every port is labelled on its track or spine in the top cell.

## Size

The cell measures 86.10 um by 86.01 um, which signoff reports as ota_core.area_um2 = 7405.5 um2 (clean-clone
CI run of `signoff run signoff/ota_core.toml` on commit 5862e30).

## Rebuilding and checking

| Command | What it does |
|---|---|
| `python3 layout/ota_core.py` | writes build/gds/ota_core.gds and the picture above, and prints the size and the tie distances |
| `signoff extract signoff/ota_core.toml ota_core` | matches the layout with Magic and netgen in seconds, and writes build/extracted/ota_core.spice |
| `signoff run signoff/ota_core.toml` | runs the kit's DRC deck, the LVS, the extraction and the open-loop gain at the three corners |
| `layout/kit_lvs.sh` | runs the kit's own KLayout LVS deck, and exits 1 on a mismatch |

The extraction keeps the schematic's net names with the instance path joined by an underscore, for
example xtrim_g4, xdiode_n3 and xtrim_xb4_on_b. The inner nodes of the string are merged by the
series reduction and keep Magic's names, and each rhigh body appears as a floating node that
signoff ties to ground through 1e15 ohm.

## Results

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck (`signoff run signoff/ota_core.toml`) | no violation |
| LVS, signoff (Magic and netgen) | match, 116 devices and 17 ports |
| LVS, the kit's KLayout deck (`make kit-lvs`) | match, no warning |
| Planted layout fault input_pair_gates_abab (ABAB gate order in the input quad) | caught by the LVS |
| LU.b and wide-metal spacing, own measurement (`make rules`) | farthest N+ 8.46 um from a substrate tie; no line wide enough to trigger a wide-metal rule |

The row below comes from the clean-clone run of `signoff run signoff/ota_core.toml` in CI on the
commit that added the drawn core.

| Row, on the extraction | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| core_dc_gain, open-loop DC gain into 2 pF | at least 40 dB | 54.5 dB | 58.6 dB | 50.8 dB |

The kit's deck runs in deep mode on a flattened copy of the schematic that layout/kit_lvs.sh
writes to build/kit_lvs/ota_core.cdl, because the deck reads no nested subcircuit parameters.
Note that run_lvs.py exits 0 on a mismatch too, so the script looks for the deck's match message
instead.

The extracted wire load is about 61 fF on a, 57 fF on z, 7 fF on n3 and 3 fF on bo. The
schematic carries no estimated wire load inside the core, because every bench simulates the
extraction, and the super-diode loop's margin at slow_cold (about 52 degrees against 50) is the
figure that these loads set.
