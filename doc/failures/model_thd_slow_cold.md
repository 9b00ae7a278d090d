# Model THD at slow_cold

The first model held only the OTA's static transfer, the feedback factor, settling and slew. It
agreed with the transistors within 0.3 dB at typical and fast_hot, but gave -84.9 dBc at
slow_cold against -54.9 dBc from the transistor run of the same record (model bench, extracted
core), an error of 30 dB against the 3 dB allowed.

Cause: at slow_cold the OTA keeps its gain across the range, so the static transfer is nearly
linear. The distortion comes from the track phase instead. The switches into Cs are in weak
inversion near mid-supply at 0.75 V and -20 C, and the track time constant rises from 279 ns at
the rails to 540 ns near 0.44 V. The sample therefore lags the 4 kHz input by an amount that
depends on the input itself.

Fix: the model bench runs the track bench (benches/model/track.sp), which measures the time
constant across Cs against input level from an AC run in the track state. The model integrates
the track phase with it for every sample. The model is now within 0.2 dB of the transistors at
the three corners (model bench runs during development, extracted core).
