# Trim unit gates that had not settled at the strobe

At slow_cold the MSB bank's gate g4 had reached only 52% of its vdd/32 step when its trial was
strobed 15 us after it switched (slow_cold draw 8, schematic, first cut). The MSB was kept, every
later bit was dropped, and calibration ended at code -16.

Cause: the gates were driven from the reference string through two minimum transmission gates
in series. Near AGND at slow_cold a 0.15/0.13 um switch is subthreshold, and its threshold sigma
of about 28 mV alone moves its resistance tenfold. The units' gate-drain capacitance also kicked
the gates whenever z swung, and the high-resistance path restored them slowly.

Fix: every switch in the gate path is long-channel (NMOS at L = 1 um, where the lv NMOS
threshold is lowest, and PMOS at L = 0.3 um), 1 um wide for a bit, 2 um for the MSB and 4 um
for the shared sign switches, and the string's taps see about 47 kohm. The cal bench prints
gate_settle_pct, the largest distance of any unit gate from its design level at any strobe, as a
percentage of a step. On the nominal draw it is 0.013%, 0.007% and 0.020% at typical, slow_cold
and fast_hot (`make mismatch`, nominal runs, extracted core). An earlier form of the figure,
which took the levels from the taps 30 us after calibration, read 0.98% at slow_cold, and
doubling every switch width moved it only to 1.03%, because that error was the taps' own shift
and not the gates' settling. The switches were therefore kept at these sizes.

Later the two-bank DAC gave every gate its own 1 um switch from each tap, and the cal bench now
compares each gate with the tap it is switched to (Calibration bench probes that exist in the extraction only).
