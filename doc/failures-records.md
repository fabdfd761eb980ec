## Records on the model

These entries come from the long records on the model (doc/model_records.md, `make records`). Every figure is
the model's unless it says otherwise.

**Two mismatch samples run at once.** `signoff sim records/model.toml model_mismatch --corner typical --samples 2`
started both sample runs together (their command logs were opened within a millisecond of each other), so under
`make -j2` it would have made three or four ngspice runs at a time. The target runs it alone, after the other
eleven runs.

**The model reaches edges that the regulators can't.** The model takes vset1 as vdd1, so at vset1 = 2.9 V it
gives 217.4 MHz at slow_hot (model_sweep run of commit 635eddc). The transistors' edge bench at slow_hot
(`signoff sim signoff/probiq.toml edge --corner slow_hot`, same commit, schematic with biquad_hq extracted) finds
vset1 = 2.8 V and above out of regulation and stops at 2.75 V with 201.09 MHz, where the model gives 203.1 MHz.
At 1.45 V the two give 30.80 and 31.0 MHz. The model's edges above the last regulated vset1 are no evidence of
headroom, so the record says that the model has no regulators.

**The model's mismatch record misses 40 dB less often than the transistors.** 1 of 100 model samples gives a
worst cell under 40 dB (39.62 dB), against 1 of 10 transistor samples in the dc_gain_mismatch row (39.01 dB).
The per-cell spread of go from 100 mismatch instances of the schematic gm_cell is 8.8 uS, 0.22 % of g, and the
shared trim moves by 2.9 mV sigma. The two shares are not in conflict at ten transistor samples. The model
leaves out the MIM capacitors' mismatch, which moves each section's Q and with it the trim, and it trims at
150 MHz only, where the transistor row takes the worst of three tunings. Either can add misses that the model's
record does not see, and neither was tried here.
