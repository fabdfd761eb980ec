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
| vset1 | input | Vdd1 set point, 1.45 to 2.9 V, sets the edge |
| vset2 | input | Vdd2 set point, 1.25 V up to vset1, trimmed for each vset1 |
| inp, inn | input | 200 mVpp differential nominal, common mode at vcm |
| outp, outn | output | drive the 200 fF sampler directly |
| vcm | output | input common-mode reference for the stage in front |
| ready | output | high once the supply is good, en is high and both rails' start has finished |

## Results

The figures below come from one CI run, `.ci/run` on a fresh clone of commit 955d80f with an empty HOME
(2026-12-23, 17 min 49 s on eight cores, 102 CPU minutes, with helper simulations sharing the machine). It ran the
293 unit tests and every configuration in signoff/: `signoff run signoff/biquad_hq.toml` ended SIGNOFF PASS and
`signoff run signoff/probiq.toml` ended SIGNOFF OPEN, with dc_gain_mismatch as the only failing row, listed in
`signoff/pending`. The datasheet (doc/datasheet.md) gives every row at every corner from the same run.

biquad_hq is simulated from its extraction in every row. That is Magic's capacitance-only extraction of the drawn
layout with its parallel fingers merged (`make extraction`, doc/layout.md). The other blocks are hand-written
netlists with estimated wire loads. The tool's table calls these rows "met on the schematic" because it names
the listed cells that have no layout. Each row holds at every corner of the specification unless it names fewer.
"Worst" is the worst corner or mismatch sample.

| row | limit | typical | worst | where | status |
|---|---|---|---|---|---|
| edge_low | at most 120 MHz | 46.0 MHz | 81.5 MHz | fast_hot | met |
| edge_high | at least 180 MHz | 293.7 MHz | 191.9 MHz | slow_hot | met, at vset1 = 2.65 V, the highest vset1 at which both loops keep their gain there |
| ripple (150 MHz edge) | at most 1 dB | 0.129 dB | 0.236 dB | slow_cold | met |
| ripple_mismatch (5 samples) | at most 1 dB | | 0.201 dB | sample 2 | met |
| hd3 (worst of 120, 150, 180 MHz) | at most -40 dBc | -62.5 dBc | -60.4 dBc | fast_cold | met, and the -45 dBc stretch goal |
| dc_gain (120, 150, 180 MHz) | at least 40 dB | 63.1 dB | 45.2 dB | fast_hot | met |
| dc_gain_mismatch (10 samples) | at least 40 dB | | 38.9 dB | sample 6 | missed in 1 of 10 samples, pending |
| dc_gain_untrimmed | reported | 30.0 dB | 28.4 dB | slow_hot | reported |
| wake (120, 150, 180 MHz, full discharge and 10 to 50 ns off) | at most 200 ns | 63.6 ns | 91.5 ns | slow_hot | met, and the 100 ns stretch goal at every corner |
| noise (1 MHz to the edge) | at most 400 uVrms | 245.3 uVrms | 280.5 uVrms | slow_hot | met |
| power (150 MHz edge) | at most 60 mW | 46.8 mW | | typical only | met |
| disabled_current | at most 5 uA | | 0.106 uA | fast_hot only | met, 20.3 ns after en falls |
| function (10 MHz gain, woken from en) | -1 to 1 dB | -0.015 dB | -0.118 dB | fast_cold | met |
| function_typical (10 MHz less 400 MHz) | at least 35 dB | 41.9 dB | | typical only | met |
| vdd1_phase_margin | at least 45 deg | 69.0 deg | 64.4 deg | fast_cold | met |
| vdd1_gain_margin | at least 10 dB | 23.6 dB | 22.4 dB | fast_cold | met |
| vdd2_phase_margin | at least 45 deg | 69.4 deg | 65.6 deg | fast_cold | met |
| vdd2_gain_margin | at least 10 dB | 26.3 dB | 25.5 dB | fast_cold | met |
| bias_startup | at most 100 ns | 13.6 ns | 16.6 ns | slow_cold | met, from en and from a 20 ns supply ramp only |
| model_edge (150 MHz edge, model against transistors) | at most 3 % | 0.113 % | 0.124 % | fast_cold | met |
| rail_dip (the project's own row) | at least -20 mV | -13.9 mV | -14.6 mV | fast_hot | met |
| model_trim_bound (the project's own row) | at most 0 | 0 | 0 | | met |

The stability rows take the worst of three loads: the filter tuned to 120 and 180 MHz, and the highest regulated
vset1. In the gm_gain bench, biquad_lq's four cells carry the filter's own mismatch draws, which the bench proves
in every sample by the DC currents of the cells adding up to zero on each node of the filter (0.0001 uA at most).
biquad_hq's four places are read on schematic cells with draws of their own, because the extraction is flat, and
the bench prints that only 4 of the 8 cells carry the filter's draws. In the wake bench the rails overshoot by
23.8 mV at most (vdd1, slow_cold), never fall below -14.6 mV, and the differential output with no input moves by
3.3 mV at most.

biquad_hq's own configuration, in the same run:

| row | limit | typical | worst | where | status |
|---|---|---|---|---|---|
| drc, lvs, pex | zero errors, a match, the extraction | | | | passed |
| hq_hd3 (block alone, extracted) | at most -40 dBc | -70.8 dBc | -60.8 dBc | slow_cold | met |
| hq_peak_shift (extracted against schematic) | -2 to 2 % | 0.32 % | 0.61 % | fast_cold | met |
| hq_peaking_shift (extracted against schematic) | -0.15 to 0.15 dB | 0.021 dB | 0.025 dB | fast_hot | met |

The three planted faults are caught in the same run. The Vdd1 compensation capacitor at a tenth of its value
takes vdd1_phase_margin to 33.9 to 40.3 degrees. biquad_lq's damping cell with its negative input left on the
section's input still tunes to 150 MHz at every corner, and the model misses the transistors' edge by 12.9 to
15.4 %. One C1 unit of the layout wired to C2 fails LVS. The crossings of the corner ranges were last run outside
CI by `make crossings` at commit 5ad7334, with the regulators and benches of that commit, and have not been run
again on the present rails (doc/crossings.md). The long records on the model (`make records`,
doc/model_records.md) were last run at commit 69acb58, before the model took its conductances over the band, and
the datasheet's plots (`make plots`, doc/plots.md) at commit e8f07e1, before the rails were repaired; neither was
run again. `signoff/pending` lists dc_gain_mismatch, which the master that sets vdd2 from the filter's own cells
is to close, and the power-on reset, which is not built yet: with en tied high the start pulse fires only on a
fast supply ramp.

### Bench CPU time

CPU seconds of each bench run (the bench and its ngspice runs), printed by the bench as `cpu_s` in the same CI
run, with helper simulations sharing the machine. The plan's budget is 150 s for a transient bench (hd3, wake,
power, disabled, function, startup, hq_block) and 90 s for the others. hd3 exceeds it at the slow corners
and wake at slow_hot, and gm_gain and stability exceed theirs at three and four corners, since the stability
bench gained its third load.

| bench | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| edge | 56.7 | 79.3 | 75.7 | 52.0 | 52.1 |
| ripple | 36.7 | 47.9 | 45.8 | 45.4 | 34.7 |
| hd3 | 147.1 | 165.7 | 158.2 | 137.4 | 139.7 |
| gm_gain | 84.6 | 94.1 | 103.2 | 69.7 | 82.4 |
| wake | 139.3 | 147.2 | 155.7 | 126.2 | 133.8 |
| noise | 36.1 | 45.4 | 45.4 | 44.4 | 36.2 |
| power | 40.7 | | | | |
| disabled | | | | | 9.5 |
| function | 88.3 | 97.2 | 98.4 | 99.9 | 90.5 |
| stability | 91.4 | 114.5 | 127.1 | 95.3 | 109.3 |
| startup | 4.2 | 4.4 | 6.0 | 4.4 | 4.5 |
| model | 44.4 | 53.9 | 53.5 | 53.9 | 42.3 |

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

`make typical` ran all twelve benches in 2 min 50 s on eight cores (830 CPU s) on a fresh clone of commit 865f2a7
with an empty HOME, after `make setup extraction`.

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
