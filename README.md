# PROBIQ

PROBIQ is a programmable fourth-order 0.1 dB Chebyshev gm-C lowpass for the receiver lanes of an optical link.
Its -3 dB edge is tuned from 120 to 180 MHz by one regulated rail. It is built on IHP SG13G2 thick-oxide devices
and runs from one 3.3 V supply. Every transconductor is a Nauta six-inverter cell, after the thesis "A
Programmable BiCMOS Transconductance-Capacitor Filter for High Frequencies" (Chapter 2.3.2 for the biquad, Chapter
3.1.2 for the feedthrough capacitors). Two on-chip regulators make the inverter rails: vdd1 sets the
transconductance and so the edge, and vdd2 trims the cells' DC gain. With `en` low the lane draws only leakage,
and it filters again within the wake time after `en` rises. A supply detector is meant to hold the bias and both
rails off until the supply is good, so that a lane powered up with `en` tied high starts as a wake does. It meets
its thresholds on a slowly moving supply, but on supply ramps and dips it does not yet (the power-up rows in
`signoff/pending`). `ready` tells the lane when the rails' start has finished.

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

| port | direction | function |
|---|---|---|
| vdda, vssa | supply | 3.0 to 3.6 V, the only supply |
| en | input | high: filter on; low: rails and bias off, leakage only |
| vset1 | input | Vdd1 set point, 1.45 V to the highest regulated vset1 of the datasheet's tuning table (2.55 V at fast_hot in the CI run of eecc533, biquad_hq extracted), sets the edge |
| vset2 | input | Vdd2 set point, the trim for the vset1 in use, 19 to 95 mV below it at the 120 to 180 MHz tunings (datasheet, Tuning, CI run of eecc533) |
| inp, inn | input | 200 mVpp differential nominal, common mode at vcm |
| outp, outn | output | drive the 200 fF sampler directly |
| vcm | output | input common-mode reference for the stage in front |
| ready | output | high once the supply is good, en is high and both rails' start has finished |

## Results

The figures below come from one CI run, `.ci/run` on a fresh clone of commit eecc533 with an empty HOME
(2026-12-24, on eight cores). It ran the unit tests and every configuration in signoff/: `signoff run
signoff/biquad_hq.toml` ended SIGNOFF PASS and `signoff run signoff/probiq.toml` ended SIGNOFF OPEN, with every
failing row listed in `signoff/pending`. doc/datasheet.md gives every row, the locked ones and the project's own,
at every corner from the same run, with each bench's CPU time. biquad_hq is simulated from its extraction in every
row (Magic's capacitance-only extraction of the drawn layout with its parallel fingers merged, `make extraction`,
doc/layout.md), and the other blocks are hand-written netlists with estimated wire loads.

| row | limit | worst | where | status |
|---|---|---|---|---|
| edge_low / edge_high | at most 120 / at least 180 MHz | 81.5 / 191.8 MHz | fast_hot / slow_hot | met |
| ripple, ripple_mismatch | at most 1 dB | 0.236 / 0.195 dB | slow_cold / sample 2 | met |
| hd3 | at most -40 dBc | -60.3 dBc | fast_cold | met, and the -45 dBc stretch goal |
| dc_gain | at least 40 dB | 45.2 dB | fast_hot | met |
| dc_gain_mismatch | at least 40 dB | 38.58 dB | sample 6 of 10 | open, pending |
| wake | at most 200 ns | 92.6 ns | slow_hot | met, and the 100 ns stretch goal |
| noise | at most 400 uVrms | 280.5 uVrms | slow_hot | met |
| power | at most 60 mW | 47.2 mW | typical only | met |
| disabled_current | at most 5 uA | 0.424 uA | fast_hot only | met, the supply detector included |
| function, function_typical | -1 to 1 dB, at least 35 dB | -0.118 dB, 41.9 dB | fast_cold, typical | met |
| vdd1 / vdd2 phase margin | at least 45 deg | 64.4 / 65.7 deg | fast_cold | met at the 120 to 180 MHz tunings and the top of the regulated range, and both gain margins; 33.0 / 31.4 deg at slow_cold at the bottom of the vset1 range (1.45 V), from one loop run outside the sign-off at commit 2baefc6 (datasheet, Performance) |
| bias_startup | at most 100 ns | no value at fast_hot | fast_hot, 1 us ramp | open, pending |
| model_edge | at most 3 % | 0.124 % | fast_cold | met |

The project's own rows, in the same run:

| row | limit | worst | where | status |
|---|---|---|---|---|
| rail_dip, wake_rail_peak | at least -20 mV, at most 50 mV | -14.6 mV, 24.8 mV | fast_hot, slow_cold | met |
| supply_trip_rise (and 10 samples) | at most 3.0 V | 2.744 V (2.661 V) | slow_cold (sample 1) | met |
| supply_trip_fall, supply_hysteresis | at least 2.2 V, at least 100 mV | 2.321 V, 178.6 mV | fast_hot, slow_cold | met |
| op_unique_rails, op_unique_reference, op_unique_detector | 1 mV, 1 %, 50 us | 0.0002 mV, 0 %, 11.0 us | | met |
| powerup | at most 200 ns | no value | every corner | open, pending |
| powerup_rail_peak (and 5 samples) | at most 50 mV | 383.8 mV (140.9 mV) | fast_cold (sample 3) | open, pending |
| powerup_enable_rises | exactly 1 | 0 | typical | open, pending |
| powerup_ready_rises, powerup_rail_dip | exactly 1, at least -20 mV | 1, -0.1 mV | | met |
| brownout, brownout_enable_rises | at most 200 ns, at most 1 | 117.6 ns, 0 | slow_hot | met |
| brownout_rail_peak | at most 50 mV | 144.9 mV | slow_hot | unmet after three attempts, pending |
| brownout_deep_reset | exactly 1 | 0 | typical | open, pending |
| model_trim_bound | at most 0 | 0 | | met |

The power-up rows miss because the supply detector, right on a slowly moving supply, raises the enable early on a
ramp from 0 V and does not see short dips (doc/failures.md, Power-up with en tied high). The start-up row's new
1 us supply ramp misses at fast_hot for the same reason: the enable rises early, falls again, and the reference is
still off 300 ns after the supply reaches 95 %. dc_gain_mismatch waits for the master that sets vdd2 from the
filter's own cells.

The planted faults are caught in the same run: the vdd1 compensation capacitor at a tenth of its value fails
vdd1_phase_margin, the damping-input slip in biquad_lq fails model_edge, and one C1 unit of the layout wired to C2
fails LVS. The crossings of the corner ranges (`make crossings`, doc/crossings.md) were last run at commit 5ad7334,
and they now include the detector's threshold bench but were not run again. The long records on the model (`make
records`) were last run at commit 69acb58 and the datasheet's plots (`make plots`) at commit e8f07e1; neither was
run again.

### How the benches work

The testbench drives the filter from a 100 ohm differential source centred on vcm, loads each output with
200 fF, drives en through 50 ohm with a 1 ns edge, and drives vset1 and vset2 through 10 kohm. A tuned bench
searches vset1 by secant steps until a freshly trimmed edge lies within 0.2 % of its target, and trims vset2 at
every step for the flattest passband from 1 MHz to 0.8 of the edge. It prints the edge it reached. A trim that
ends on a bound of its search says so. The edge bench counts a rail as regulated while its loop, broken at the
sense input, has at least 30 dB of gain at 1 kHz and still has gain at 5 MHz, and takes edge_high at the highest
such vset1. The hd3 bench
tunes to 120, 150 and 180 MHz and takes the worst. The gm_gain bench holds eight cells, each at the DC voltages
of its place in the tuned filter and on the filter's own rail voltages, and reads each cell's DC gain at the
filter's own vset2. Its deck expands the biquads' cells and capacitors in the filter's own order, so that they
carry the filter's mismatch draws, and probiq expands its biquads ahead of the support blocks for the same
reason. The wake bench measures the edge sensitivity to both rails
and, at each of the 120, 150 and 180 MHz tunings, runs one transient in which en first rises on a fully discharged
filter and then falls for short off times (10 and 50 ns at 150 MHz, 30 ns at the others). A wake lasts until
the edge is within 2 %, the output common mode within 20 mV and the differential output, with no input, within
10 mV. The bench prints each wake's parts, each rail's peak above its final value, each rail's lowest value from en
rising until the next rise and the differential peak, and the row takes the slowest wake. The
disabled bench starts enabled, drops en, and prints the time until the supply current stays under the
specification's 5 uA before it takes the disabled current from the same transient. The stability bench breaks
each regulator loop at its sense input, with the whole filter as load, tuned to 120 and 180 MHz and at the highest
regulated vset1 that the edge bench would take. The model bench
tunes the filter to 150 MHz, simulates one gm_cell at those rails and common mode (and once more as the extraction
holds biquad_hq's transistors) and the kit capacitors at the corner, and compares the error and noise model's
edge and noise with the transistors' (doc/datasheet.md, Error and noise model). It also trims the model on its
own and prints whether either trim ended on a bound.

The power-up bench tunes the filter to 180 MHz and ramps the supply from 0 V, behind 1 ohm with `en` tied to it
through 50 ohm and the set points held, over 20 ns, 100 ns, 1 us and 5 us, and once over 20 ns at 150 MHz with the
set points following the supply. Each record is timed by the wake's criterion from the supply reaching 95 %, and
prints each rail's peak over its final value and its lowest value, the supply current's peak and the rises of the
internal enable and of `ready`. The brown-out bench dips the supply, with 20 ns edges, to 50 mV above and below
the detector's falling threshold and to 0.5 V, for 100 ns and 1 us each, at typical and slow_hot. The threshold
bench sweeps the supply under the detector alone slowly up and down and reads both thresholds, its current and its
delay from `en`. The operating bench shows the enabled operating point unique at 3.0 and 3.6 V block by block: the
detector released alone from its low-supply state, bias_gen alone from its zero-current state, and the whole filter
with both rails' start latches set each way. A cold op of the whole filter does not converge with the detector in
front of it, so every bench solves its first op on the same netlist with a buffer of `en` in the detector's place
and starts from there.

## Running it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), GNU make, Python 3 with
venv, and the sign-off tool `signoff`. Only a run whose last line is SIGNOFF PASS is signed off; the rows that are
not met yet, and the parts not built yet, are listed in `signoff/pending`.

```
make typical    # every bench once at the typical corner, side by side on up to nproc cores, printing its rows
make layout     # build/layout/biquad_hq.gds from the kit's PCells
make picture    # doc/biquad_hq_layout.png from that GDS
make crossings  # each block's shortest bench at the crossings of the corner ranges, into doc/crossings.md
make plots      # the datasheet's plots from transistor runs at typical, into doc/*.png and doc/plots.md
make records    # the long records on the error and noise model, into doc/model_records.md
make test       # the unit tests, then every configuration in signoff/, whole
make datasheet  # the datasheet's tables from the last whole run of signoff/probiq.toml
```

`make typical` ran the twelve benches of commit 865f2a7 in 2 min 50 s on eight cores (830 CPU s), on a fresh clone
with an empty HOME, after `make setup extraction`. It has not been timed since the power-up benches were added.

`make` sets up a virtual environment in build/venv with numpy, scipy, matplotlib and pytest on the first call.
Each bench is a Python command under benches/ that the sign-off tool runs once per corner and mismatch sample,
with the corner's models in `$SIGNOFF_HEADER` and the circuits in `$SIGNOFF_NETLIST`. One bench can be run while
designing with `signoff sim signoff/probiq.toml BENCH --corner typical` (with build/venv/bin first on PATH).

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block |
| benches/ | one command bench per bench name of the specification |
| probiq/ | testbench, trim, tuning search and regulation check, ngspice runner, netlist reader, the measurements and the datasheet's tables |
| model/ | the error and noise model: the cell's two-port, the filter's nodal equations, the netlist's capacitors, the block simulations and the long records on the model |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs, which CI does not run |
| plots/ | the configuration of the plot runs, which CI does not run, and the script that draws them |
| tests/ | unit tests of the measurements and searches, their inputs, and the planted faults |
| layout/ | the KLayout script that draws biquad_hq, and the one that pictures it |
| doc/ | the datasheet, the plan review table, the design failures, the layout of biquad_hq, and the generated records of the crossing runs, the plots and the model |
