# Start-up settling read on the clock grid

The startup bench read the held output once a clock cycle, so 10.8 us, the first hold after the
supply reaches 90%, was the least figure it could print, and it printed that at every corner.

Fix: the bench compares nodes a and b and the output at 20 points of every cycle, 0.5 us apart,
with the same point of the last cycle, so the clock's own kicks count as settled. It prints the
time after which every point stays within 5 mV (a, b) and 1 mV (vout). The first run of the
mended bench gave 1.35 us at typical on the schematic.
