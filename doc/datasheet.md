# PROBIQ datasheet

PROBIQ is a fourth-order 0.1 dB Chebyshev lowpass for the anti-aliasing front of an optical-link receiver lane. It
is a gm-C filter whose -3 dB edge is programmed from 120 to 180 MHz by one set point, and it drives the lane's
200 fF sampler directly. It is built on IHP SG13G2 thick-oxide devices with MIM capacitors and runs from one 3.0
to 3.6 V supply. When the lane is gated off it draws only leakage, and it filters again within 200 ns of `en`.

## How it works

```
              vset1 ──┐                      vset2 ──┐
   en ──► supply_monitor ──► enable ──► bias_gen ──►├─ rail_regulator ─ vdd1  ├─ rail_regulator ─ vdd2
          (static supply     (en and    (reference, │   (error_amp +    │      │   (error_amp +    │
           detector with      supply    one-shot)   │    PMOS pass,     │      │    PMOS pass,     │
           hysteresis)        good)                 │    start, floor)  │      │    start, floor)  │
                                                    └───────────────────┼──────┴───────────────────┤
                                                     ready ◄── both starts done or timed out       │
                                                                        ▼ vdd1                     ▼ vdd2
  inp/inn ──► biquad_lq (Q 0.62) ──► biquad_hq (Q 2.18) ──► outp/outn ──► 200 fF sampler
              4 x gm_cell + MIM           4 x gm_cell + MIM
  vcm ◄── vcm_ref (replica inverter on vdd1)
```

The filter is a cascade of two biquads, the low-Q section first. Both are biquad #1 of the thesis "A Programmable
BiCMOS Transconductance-Capacitor Filter for High Frequencies" (Chapter 2.3.2): gm1 charges C1 from the input, gm2
damps C1, gm3 charges C2 from C1 and gm4 feeds C2 back. With all four transconductances equal to g, each section
has w0 = g / sqrt(C1 C2), Q = sqrt(C1 / C2) and unity DC gain, so one rail that moves every g together moves the
whole response along the frequency axis and the capacitor ratios alone hold its shape. At a 150 MHz edge the
sections sit at 97.6 MHz (Q 0.62) and 142.6 MHz (Q 2.18).

Every transconductor is the same gm_cell, Nauta's six-inverter cell. Inverters 1 and 2 carry the signal from
vdd1, so g follows vdd1. Inverters 3 and 6 are cross-coupled on vdd1 and inverters 4 and 5 are self-connected on
vdd2, and their difference cancels the cell's output conductance. vdd2 trims that cancellation, and with it each
integrator's DC gain and the sections' damping. The cell has no internal node, so its own poles lie in the GHz
range. Two small cross-coupled MIM capacitors cancel the signal inverters' gate-drain feedthrough (thesis, Chapter
3.1.2).

Each rail comes from a regulator with a folded-cascode error amplifier and a PMOS pass device. It is a unity-gain
follower of its set point, started by the bias generator's one-shot on `en`. vcm_ref is a replica inverter on
vdd1 whose output is the cells' trip point, and the stage in front of PROBIQ centres its output on it.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdda, vssa | supply | 3.0 to 3.6 V | the only supply |
| en | input | 3.3 V CMOS | high: filter on. Low: rails and bias off, leakage only |
| vset1 | input | 1.45 V to the highest regulated vset1 of the tuning table (2.55 V at fast_hot in the CI run of eecc533), high impedance | vdd1 set point, which sets the edge |
| vset2 | input | the trim for the vset1 in use, 19 to 95 mV below it at the 120 to 180 MHz tunings (Tuning, CI run of eecc533), high impedance | vdd2 set point, the DC-gain trim for each vset1 |
| inp, inn | input | common mode at vcm ±100 mV | 200 mVpp differential nominal, DC coupled |
| outp, outn | output | common mode near vdd1 / 2 | drive the 200 fF sampler directly, with no buffer |
| vcm | output | about vdd1 / 2 | input common-mode reference for the stage in front, high impedance |
| ready | output | 3.3 V CMOS | high once the supply is good, en is high and both rails' start has finished |

## Operating conditions

| item | value |
|---|---|
| supply vdda | 3.0 to 3.6 V |
| temperature | -20 to 85 C |
| source | 100 ohm differential, centred on vcm |
| load | 200 fF from each output to ground |
| signal | 200 mVpp differential nominal |
| set point sources | the lane's DAC, modelled as 10 kohm in series |

The benches take five corners of process, supply and temperature, with the kit's resistor and capacitor corners
following the process (wcs at ss, bcs at ff).

| corner | process | vdda | temperature |
|---|---|---|---|
| typical | tt | 3.3 V | 27 C |
| slow_cold | ss | 3.0 V | -20 C |
| slow_hot | ss | 3.0 V | 85 C |
| fast_cold | ff | 3.6 V | -20 C |
| fast_hot | ff | 3.6 V | 85 C |

## Tuning

vset1 sets the edge. Raising it raises g, roughly in proportion to the inverters' overdrive, by about 200 MHz per
volt at typical (the tuning table below, transistors with biquad_hq extracted). vset2 must then be trimmed at that vset1, because the cancellation of the output conductance
depends on both rails (thesis, Chapter 3.2). The trim is the vset2 that gives the flattest passband from 1 MHz to 0.8 of the edge, and
it lies a few tens of millivolts below vset1. A held offset does not work across the range, so the lane trims
vset2 again at every vset1 that it uses. Our benches do the same: a secant search on vset1 with a fresh trim at
every step, which stops when the edge is within 0.2 % of its target. With vset2 well below its trim (for example
1.25 V at vset1 = 1.45 V) the cells' net output conductance is strongly negative and the filter oscillates. Woken
from en with no input at typical, it swings about ±1 V differentially and still does 1 us later (one transient
outside the benches, transistors with biquad_hq extracted, commit 2baefc6).

The table gives the set points at the three main tunings at each corner, from the gain bench's tunings, and the
highest vset1 at which both rails regulate, from the edge bench. A rail counts as regulated while its loop, broken
at the sense input, has at least 30 dB of gain at 1 kHz and still has gain at 5 MHz. Near the top of the range
the vdd1 pass device runs short of headroom and its loop loses gain, so at every corner vset1 must stay at or
below the highest regulated vset1 in the table. The plot
shows the responses at typical against the ideal 0.1 dB Chebyshev lowpass with the same edge (transistors with
biquad_hq extracted, `make plots`, whose runs are named in doc/plots.md).

![response over the tuning range](datasheet_response.png)

<!-- begin generated tuning -->
Generated by `python -m probiq.datasheet` from the run of `signoff run signoff/probiq.toml` at commit eecc533 (2026-12-24).

| corner | vset1 at 120 MHz (V) | vset1 - vset2 (mV) | vset1 at 150 MHz (V) | vset1 - vset2 (mV) | vset1 at 180 MHz (V) | vset1 - vset2 (mV) | highest regulated vset1 (V) | edge there (MHz) |
|---|---|---|---|---|---|---|---|---|
| typical | 1.828 | 30.8 | 1.978 | 39.7 | 2.133 | 52.0 | 2.70 | 269.5 |
| slow_cold | 1.996 | 28.9 | 2.138 | 38.8 | 2.290 | 49.3 | 2.70 | 245.7 |
| slow_hot | 2.080 | 49.4 | 2.299 | 68.2 | 2.544 | 94.9 | 2.65 | 191.8 |
| fast_cold | 1.622 | 18.8 | 1.733 | 23.5 | 1.845 | 28.9 | 2.75 | 366.4 |
| fast_hot | 1.664 | 33.4 | 1.832 | 43.9 | 2.004 | 57.2 | 2.55 | 262.8 |
<!-- end generated tuning -->

## Power gating

With `en` low, or the supply below the detector's threshold, every bias branch is off, both pass gates sit at vdda and each rail is clamped to vssa. When `en`
rises, the bias generator's one-shot starts a start amplifier in each regulator, which pulls its pass gate down
and then ramps its rail, through a transmission gate, at its start current over a switched Miller capacitor. Each
rail stays clamped until its pass device conducts, so neither goes below ground. The two rails ramp at the same
rate from their own set points (about 70 to 100 mV/ns), because a vdd2 that lags vdd1 lets the cells'
cross-coupled inverters win and the filter rings or latches, and a vdd2 far above its trim makes the net output
conductance strongly negative. A latched comparator ends each start near the set point, and the regulator settles
the rail from there. The wake ends when the edge, computed from both rails and their measured sensitivities, is
within 2 % of its final value, the output common mode within 20 mV and the differential output, with no input,
within 10 mV.

The plot shows one wake from a full discharge at typical and 150 MHz (transistors with biquad_hq extracted, `make
plots`). vdd2 follows vdd1, the output common mode follows vdd1 / 2, and the wake ends when the edge has settled.

![wake-up](datasheet_wake.png)

The wake bench wakes the filter from a full discharge at 120, 150 and 180 MHz, and again after 10 and 50 ns off
at 150 MHz and after 30 ns off at the other two. The table gives the longest wake at each tuning, the largest rail
overshoot, the lowest value of either rail from en rising until it rises again, and the largest excursion of the
differential output over all of them.

<!-- begin generated wake -->
Generated by `python -m probiq.datasheet` from the run of `signoff run signoff/probiq.toml` at commit eecc533 (2026-12-24).

| corner | wake at 120 MHz (ns) | wake at 150 MHz (ns) | wake at 180 MHz (ns) | largest rail overshoot (mV) | lowest rail (mV) | largest differential peak (mV) |
|---|---|---|---|---|---|---|
| typical | 64.3 | 63.4 | 62.0 | 3.9 | -13.9 | 2.1 |
| slow_cold | 86.6 | 83.6 | 81.3 | 24.8 | -12.2 | 2.3 |
| slow_hot | 85.6 | 81.8 | 92.6 | 10.3 | -13.1 | 1.5 |
| fast_cold | 50.8 | 49.1 | 48.8 | 13.4 | -14.5 | 3.3 |
| fast_hot | 63.1 | 61.8 | 60.5 | 3.4 | -14.6 | 2.6 |

At fast_hot the supply current falls under 5 uA within 21 ns of en falling and settles at 0.423 uA.
<!-- end generated wake -->

## Power-up and brown-out

The bias and both rails take their enable from supply_monitor, which gives en AND supply-good. Supply-good is a
static function of vdda with hysteresis: a PMOS diode over a divider of about 10 Mohm of rppd sets a reference
current, a long NMOS on the divider's tap compares against a mirrored copy of it, and a second mirror leg, switched
off by good, makes the rising threshold higher than the falling one. Both thresholds lie below 3.0 V at every
corner and sample, so from 3.0 to 3.6 V the detector has one state and the enabled operating point is unique. The
detector takes nothing from bias_gen and draws about 0.2 to 0.3 uA, also with en low, which the disabled current
includes. From en the enable adds 0.4 to 0.8 ns to a wake. `ready` is the internal enable with both rails' start
finished, each rail's start latch set or the one-shot timed out. With the supply too low to carry vset, each pass
gate is held at a floor after the start, from a copy of the pass device against a reference from nbias, so a rail
in dropout does not follow a rising supply with its gate at vssa.

The detector is not yet right while the supply moves. On a ramp from 0 V its comparator starts in the good state
and the enable rises at 1.0 to 2.2 V, and on ramps of a microsecond or more it then falls again as the comparator's
mirror wakes up, and rises once more at the threshold microseconds later. It does not see short dips. The power-up
rows that this affects are pending, and the design failure notes give the attempts. The first table gives the
detector's thresholds from a slow sweep, then the power-up bench's records (20 ns, 100 ns, 1 us and 5 us ramps at
180 MHz with the set points held, and a 20 ns ramp at 150 MHz with the set points following the supply, timed from
the supply reaching 95 %). The second gives the brown-out bench's dips at typical and slow_hot.

<!-- begin generated powerup -->
Generated by `python -m probiq.datasheet` from the run of `signoff run signoff/probiq.toml` at commit eecc533 (2026-12-24).

| corner | rising trip (V) | falling trip (V) | detector current (uA) | slowest power-up (ns) | highest rail peak (mV) | lowest rail (mV) | largest supply current (mA) | latest ready after 95 % (ns) |
|---|---|---|---|---|---|---|---|---|
| typical | 2.648 | 2.445 | 0.253 | inf | 276.3 | 0.0 | 67.1 | 24.3 |
| slow_cold | 2.744 | 2.566 | 0.200 | inf | 211.1 | -0.1 | 70.3 | 26.4 |
| slow_hot | 2.737 | 2.502 | 0.194 | inf | 88.0 | 0.0 | 61.6 | 35.4 |
| fast_cold | 2.555 | 2.372 | 0.328 | inf | 383.8 | -0.1 | 67.1 | 2.0 |
| fast_hot | 2.564 | 2.321 | 0.316 | inf | 267.7 | -0.1 | 60.1 | 4.7 |

| corner | slowest recovery (ns) | highest rail peak (mV) | lowest rail (mV) | largest supply current (mA) | most enable rises in a dip | enable rises after 0.5 V |
|---|---|---|---|---|---|---|
| typical | 74.8 | 64.5 | 500.0 | 23.2 | 0 | 0 |
| slow_hot | 117.6 | 144.9 | 499.7 | 39.0 | 0 | 0 |
<!-- end generated powerup -->

## Performance

Every row of the specification at every corner, from the last whole sign-off run, the CI run (`.ci/run` on a
fresh clone with an empty HOME) of commit eecc533. The circuits and benches of that commit are those described here. The "from" column says where the
figure comes from: the transistors with biquad_hq simulated from its extraction (Magic's capacitance-only
extraction of the drawn layout, with its parallel fingers merged), the transistors as schematics, or the error and
noise model. The sign-off tool's own table calls all of them "schematic", because it names the listed cells that
have no layout. Mismatch rows give the worst of their fixed-seed samples at typical.

<!-- begin generated performance -->
Generated by `python -m probiq.datasheet` from the run of `signoff run signoff/probiq.toml` at commit eecc533 (2026-12-24).

| row | limit | typical | slow_cold | slow_hot | fast_cold | fast_hot | mismatch, worst | from |
|---|---|---|---|---|---|---|---|---|
| edge_low | at most 120 MHz | 45.95 | 15.14 | 30.99 | 74.89 | 81.53 |  | extracted biquad_hq |
| edge_high | at least 180 MHz | 269.5 | 245.7 | 191.8 | 366.4 | 262.8 |  | extracted biquad_hq |
| ripple | at most 1 dB | 0.129 | 0.2361 | 0.2211 | 0.154 | 0.1656 |  | extracted biquad_hq |
| ripple_mismatch | at most 1 dB |  |  |  |  |  | 0.1945 (sample 2 of 5) | extracted biquad_hq |
| hd3 | at most -40 dBc | -62.47 | -60.91 | -65.78 | -60.32 | -64.43 |  | extracted biquad_hq |
| hd3_stretch | at most -45 dBc (stretch) | -62.47 | -60.91 | -65.78 | -60.32 | -64.43 |  | extracted biquad_hq |
| dc_gain | at least 40 dB | 63.06 | 54.01 | 55.44 | 45.46 | 45.17 |  | extracted biquad_hq |
| dc_gain_mismatch | at least 40 dB |  |  |  |  |  | 38.58 (sample 6 of 10) | extracted biquad_hq |
| dc_gain_untrimmed | reported (stretch) | 29.96 | 30.52 | 28.37 | 30.85 | 28.72 |  | extracted biquad_hq |
| wake | at most 200 ns | 64.31 | 86.61 | 92.64 | 50.76 | 63.1 |  | extracted biquad_hq |
| wake_stretch | at most 100 ns (stretch) | 64.31 | 86.61 | 92.64 | 50.76 | 63.1 |  | extracted biquad_hq |
| noise | at most 400 uVrms | 245.3 | 226 | 280.4 | 212.3 | 266.4 |  | extracted biquad_hq |
| power | at most 60 mW | 47.2 |  |  |  |  |  | extracted biquad_hq |
| disabled_current | at most 5 uA |  |  |  |  | 0.4235 |  | extracted biquad_hq |
| function | -1 to 1 dB | -0.015 | 0.008 | 0.034 | -0.118 | -0.086 |  | extracted biquad_hq |
| function_typical | at least 35 dB | 41.92 |  |  |  |  |  | extracted biquad_hq |
| vdd1_phase_margin | at least 45 deg | 68.97 | 70.03 | 73.25 | 64.39 | 69.21 |  | extracted biquad_hq |
| vdd1_gain_margin | at least 10 dB | 23.63 | 24.2 | 24.93 | 22.38 | 23.43 |  | extracted biquad_hq |
| vdd2_phase_margin | at least 45 deg | 69.44 | 70.34 | 73.11 | 65.67 | 70.04 |  | extracted biquad_hq |
| vdd2_gain_margin | at least 10 dB | 26.31 | 26.84 | 27.14 | 25.55 | 25.99 |  | extracted biquad_hq |
| bias_startup | at most 100 ns | no value | no value | no value | no value | no value |  | schematic |
| model_edge | at most 3 % | 0.113 | 0.106 | 0.11 | 0.124 | 0.122 |  | model against transistors, extracted biquad_hq |
<!-- end generated performance -->

The regulators' margins are those of the stability bench's loads: the 120 and 180 MHz tunings, which span the
specification's edge range, and the top of the regulated range. Below the 120 MHz tuning the margins fall, and at
the bottom of the vset1 range (1.45 V, vset2 trimmed to 1.4435 V) the phase margin at slow_cold is 33.0 degrees on
vdd1 (unity gain at 8.3 MHz) and 31.4 degrees on vdd2. These two come from one run of the stability bench's loop
function at that vset1, outside the sign-off (transistors with biquad_hq extracted, commit 2baefc6).

The project's own rows, in the same run:

<!-- begin generated project -->
Generated by `python -m probiq.datasheet` from the run of `signoff run signoff/probiq.toml` at commit eecc533 (2026-12-24).

| row | limit | typical | slow_cold | slow_hot | fast_cold | fast_hot | mismatch, worst | from |
|---|---|---|---|---|---|---|---|---|
| model_trim_bound | at most 0  | 0 | 0 | 0 | 0 | 0 |  | model against transistors, extracted biquad_hq |
| rail_dip | at least -20 mV | -13.9 | -12.2 | -13.1 | -14.5 | -14.6 |  | extracted biquad_hq |
| wake_rail_peak | at most 50 mV | 3.9 | 24.8 | 10.3 | 13.4 | 3.4 |  | extracted biquad_hq |
| powerup | at most 200 ns | no value | no value | no value | no value | no value |  | extracted biquad_hq |
| powerup_rail_peak | at most 50 mV | 276.3 | 211.1 | 88 | 383.8 | 267.7 |  | extracted biquad_hq |
| powerup_rail_dip | at least -20 mV | 0 | -0.1 | 0 | -0.1 | -0.1 |  | extracted biquad_hq |
| powerup_enable_rises | 1 to 1  | 0 | 1 | 1 | 0 | 0 |  | extracted biquad_hq |
| powerup_ready_rises | 1 to 1  | 1 | 1 | 1 | 1 | 1 |  | extracted biquad_hq |
| powerup_mismatch_rail_peak | at most 50 mV |  |  |  |  |  | 140.9 (sample 3 of 5) | extracted biquad_hq |
| powerup_mismatch_rail_dip | at least -20 mV |  |  |  |  |  | 0 (sample 1 of 5) | extracted biquad_hq |
| powerup_mismatch_enable_rises | 1 to 1  |  |  |  |  |  | 1 (sample 1 of 5) | extracted biquad_hq |
| brownout | at most 200 ns | 74.75 |  | 117.6 |  |  |  | extracted biquad_hq |
| brownout_rail_peak | at most 50 mV | 64.5 |  | 144.9 |  |  |  | extracted biquad_hq |
| brownout_rail_dip | at least -20 mV | 500 |  | 499.7 |  |  |  | extracted biquad_hq |
| brownout_enable_rises | at most 1  | 0 |  | 0 |  |  |  | extracted biquad_hq |
| brownout_deep_reset | 1 to 1  | 0 |  | 0 |  |  |  | extracted biquad_hq |
| supply_trip_rise | at most 3 V | 2.648 | 2.744 | 2.737 | 2.555 | 2.564 |  | schematic |
| supply_trip_rise_mismatch | at most 3 V |  |  |  |  |  | 2.661 (sample 4 of 10) | schematic |
| supply_hysteresis | at least 100 mV | 203.4 | 178.6 | 234.6 | 183.3 | 243.3 |  | schematic |
| supply_trip_fall | at least 2.2 V | 2.445 | 2.566 | 2.502 | 2.372 | 2.321 |  | schematic |
| op_unique_rails | at most 1 mV | 0 | 0 | 0 | 0 | 0.0002 |  | extracted biquad_hq |
| op_unique_reference | at most 1 % | 0 | 0 | 0 | 0 | 0 |  | extracted biquad_hq |
| op_unique_detector | at most 50 us | 7.853 | 9.137 | 10.99 | 5.721 | 7.2 |  | extracted biquad_hq |
<!-- end generated project -->

Each bench's CPU time in seconds (the bench and its ngspice runs, printed as `cpu_s`) in the same run, against the
plan's budget of 150 s for a transient bench and 90 s for the others:

<!-- begin generated cpu -->
Generated by `python -m probiq.datasheet` from the run of `signoff run signoff/probiq.toml` at commit eecc533 (2026-12-24).

| bench | typical | slow_cold | slow_hot | fast_cold | fast_hot | mismatch samples, most |
|---|---|---|---|---|---|---|
| edge | 225.2 | 400.3 | 187.6 | 293.4 | 155.2 |  |
| ripple | 54.8 | 115.4 | 55.0 | 54.3 | 41.5 | 49.6 |
| hd3 | 219.5 | 250.6 | 242.9 | 235.5 | 231.2 |  |
| gm_gain | 128.4 | 135.5 | 144.0 | 106.3 | 114.1 | 111.3 |
| wake | 174.6 | 185.3 | 191.0 | 173.7 | 166.6 |  |
| noise | 50.0 | 116.5 | 57.1 | 57.7 | 42.7 |  |
| power | 57.2 |  |  |  |  |  |
| disabled |  |  |  |  | 17.3 |  |
| function | 139.0 | 216.4 | 145.2 | 139.1 | 123.8 |  |
| stability | 218.7 | 370.9 | 215.9 | 222.0 | 167.1 |  |
| model | 67.6 | 141.6 | 72.2 | 68.5 | 52.4 |  |
| startup | 23.9 | 28.4 | 25.0 | 23.7 | failed |  |
| powerup | 158.5 | 180.7 | 193.6 | 170.8 | 175.2 |  |
| powerup_mismatch |  |  |  |  |  | 86.6 |
| brownout | 189.5 |  | 198.9 |  |  |  |
| supply_trip | 6.6 | 7.2 | 5.5 | 4.8 | 4.8 | 8.0 |
| operating | 18.8 | 20.7 | 21.9 | 22.1 | 25.9 |  |
<!-- end generated cpu -->

The gain bench tunes the whole filter with biquad_hq extracted, but it reads biquad_hq's four cells on schematic
gm_cells at their places' voltages, because the extraction is flat. In the mismatch samples only biquad_lq's four
cells carry the filter's own draws.

Several figures are not met, each listed in `signoff/pending`. The transconductor DC gain under mismatch misses
40 dB in one of ten samples at typical, because the passband trim places the cells' mean net conductance, and a
master of the filter's own cells that sets vdd2 is to take that over. The power-up rows, the brown-out peak and
deep-dip rows, and the start-up row's 1 us supply ramp at fast_hot miss because the supply detector is not right
while the supply moves (Power-up and brown-out). The 100 ns wake stretch goal is met at every corner.

## Error and noise model

The model (model/, Python with numpy and scipy) holds each gm_cell as a differential two-port: g, net output
conductance, input, output, forward and reverse capacitance and an output noise current density. It takes these
from AC and .noise runs of one gm_cell at the tuned filter's rails and common mode, in the same run and at the
same corner. For biquad_hq it simulates the cell as the extraction holds its transistors, with the kit's
pre-layout estimate of overlap and fringe capacitance off. Each section is the nodal equations of its four cells
and every capacitor on its nets, read from the netlist that the transistors simulate (the MIM arrays and wire
loads of biquad_lq, and every capacitor of biquad_hq's extraction), with the 100 ohm source and the 200 fF
sampler. It predicts the response (edge, ripple, DC gain, group delay) and the output noise spectrum.

Each conductance of the two-port is taken over the band, from the real parts of the cell's Y parameters in the
same AC runs, because the output conductance rises several-fold from 1 MHz to the edge. The DC gain uses the
1 MHz value. The model bench tunes the transistor filter to 150 MHz and compares the model at those rails. Its
edge error is the model_edge row (at most 3 %), and its noise error, over the same band, is reported beside it.
The bench also trims the model on its own at the transistors' vdd1 and prints trim_at_bound, 1 if either trim
ended on a bound of its search, which the project's row model_trim_bound holds at 0.

The plot compares the output noise spectra at typical and 150 MHz, from .noise on the transistors and from the
model in the same run (`make plots`).

![output noise](datasheet_noise.png)

<!-- begin generated model -->
Generated by `python -m probiq.datasheet` from the run of `signoff run signoff/probiq.toml` at commit eecc533 (2026-12-24).

| corner | transistors' edge (MHz) | model's edge (MHz) | edge error (%) | transistors' ripple (dB) | model's ripple (dB) | transistors' noise (uVrms) | model's noise (uVrms) | noise error (%) |
|---|---|---|---|---|---|---|---|---|
| typical | 150.08 | 150.25 | 0.11 | 0.129 | 0.133 | 245.3 | 241.4 | -1.61 |
| slow_cold | 149.90 | 150.05 | 0.11 | 0.236 | 0.241 | 226.0 | 221.9 | -1.81 |
| slow_hot | 149.93 | 150.10 | 0.11 | 0.221 | 0.230 | 280.4 | 274.9 | -1.97 |
| fast_cold | 150.07 | 150.26 | 0.12 | 0.154 | 0.163 | 212.3 | 210.0 | -1.11 |
| fast_hot | 149.78 | 149.96 | 0.12 | 0.166 | 0.165 | 266.4 | 262.4 | -1.50 |
<!-- end generated model -->

The model sees the cell and the capacitors but takes the wiring of the cells from the thesis's biquad, so a cell
wired to the wrong node in a netlist shows up as a model error. The planted fault of the model does exactly that: in
biquad_lq the damping cell's negative input is left on the section's input. The filter still tunes to 150 MHz,
with 5.2 dB of ripple, and the model misses its edge by 13.5 % at typical (`signoff sim signoff/probiq.toml model
--corner typical` on the patched copy, commit 66511e0; 12.7 to 15.1 % over the five corners in `signoff run signoff/probiq.toml --only faults` at commit 05cfec0).

The long records too slow for sign-off run on the model, with its parameters from block simulations (`make
records`, doc/model_records.md, runs of commit 69acb58). The edge against vset1 at every corner agrees with the
transistors' edge bench at both ends of the range: at slow_hot the model gives 31.0 MHz at 1.45 V and 203.1 MHz
at 2.75 V, against 30.80 and 201.09 MHz. The model has no regulators, so it also shows edges above the last vset1
that the regulators hold, which are no headroom. Tuned to 120, 150 and 180 MHz at every corner, the model's ripple
is 0.134 to 0.249 dB. In the 100-sample mismatch record at typical, with the spread of each cell parameter from
100 mismatch instances of gm_cell, the worst cell's DC gain averages 46.3 dB and falls below 40 dB in one sample
(39.62 dB), and the ripple is 0.205 dB at worst. The record leaves out the MIM capacitors' mismatch and trims at
150 MHz only, so it may see fewer misses than the transistors' row.

## Layout

biquad_hq is the drawn block: a 5 x 5 common-centroid MIM array inside a ring of dummies under four gm_cells whose
inverter pairs are interdigitated with end dummies. The layout is described in doc/layout.md.

![biquad_hq layout](biquad_hq_layout.png)

## Changes from the 5 V double-poly original

PROBIQ keeps the original's filter: Nauta's inverter transconductor with its common-mode inverters and
negative-conductance DC-gain enhancement, two biquad #1 sections in a fourth-order Chebyshev cascade, and tuning
by the inverters' supply. Everything around it changed, mostly because the process and the supply did.

| item | original (thesis) | PROBIQ | why |
|---|---|---|---|
| process | 2 um double-metal, double-poly n-well BiCMOS (Chapter 4.3) | IHP SG13G2 | the receiver lane's process |
| supply | 5 V master supply for both tunable rails (Chapter 3.2) | 3.0 to 3.6 V | the lane's supply |
| devices | 2 um minimum-length CMOS, sized in Table 1 (Chapter 3.1.1) | sg13_hv thick-oxide, L 0.45 um for the signal inverters and 0.8 um for the common-mode inverters | the 1.2 V core devices can't keep an inverter pair conducting from a rail below 1.08 V when slow and cold, and the longer common-mode inverters match better |
| transconductance | 687 uA/V per cell at vdd1 = 3.9 V (Chapter 4.1) | 3.74 to 4.19 mS per cell at the 150 MHz tuning over the five corners (model bench, commit 66511e0) | noise: the 400 uVrms limit up to a 150 MHz edge sets g, and the capacitors scale with it (about 9.6 pF per side on biquad_hq's C1 node, from an AC deck of the extracted block at typical, commit 2972de5) |
| capacitors | double-poly, parasitics 14 to 54 % of each node, no dummy cells (Chapter 4.1, Table 4) | cap_cmim units in a common-centroid array, the parasitics simulated and counted in the sizes | the kit's linear capacitor, and matching for Q |
| feedthrough | not compensated, which the thesis names as the cause of its passband error (Chapter 4.2) | cross-coupled 50 fF capacitors equal to the gate-drain capacitance (Chapter 3.1.2) | a flat passband and a trim near zero net conductance |
| rails | an op-amp with a bipolar follower, vdd1 from 3.0 to 4.2 V (Chapters 3.2 and 4.2) | a folded-cascode error amplifier with a PMOS pass device, vdd1 from 1.45 V to the highest regulated vset1 | a loop stable with the whole filter as load that keeps its gain and bandwidth up to the highest regulated vset1 in the tuning table, and power gating |
| tuning range | 39 to 61 MHz, with a 50 MHz passband edge (Chapter 4.2) | 120 to 180 MHz -3 dB edge at every corner | the lane's data rates |
| DC-gain trim | vdd2 assumed to come from an automatic tuning loop (Chapter 4.2) | vset2 trimmed by the lane for each vset1 | the on-chip master-slave loop is later work |
| wake | none: the filter is always on | en with a fast-start bias, clamped rails and start amplifiers, 100 ns wake | lanes are power-gated between bursts |
| power-up | not treated | a static supply detector with hysteresis gates en, and `ready` reports the rails' start | lanes are powered up with en tied high |
