# PROBIQ

PROBIQ is a programmable fourth-order 0.1 dB Chebyshev gm-C lowpass for the receiver lanes of an optical link.
Its -3 dB edge is tuned from 120 to 180 MHz by one regulated rail. It is built on IHP SG13G2 thick-oxide devices
and runs from one 3.3 V supply. Every transconductor is a Nauta six-inverter cell, after the thesis "A
Programmable BiCMOS Transconductance-Capacitor Filter for High Frequencies" (Chapter 2.3.2 for the biquad, Chapter
3.1.2 for the feedthrough capacitors). Two on-chip regulators make the inverter rails: vdd1 sets the
transconductance and so the edge, and vdd2 trims the cells' DC gain. With `en` low the lane draws only leakage,
and it filters again within the wake time after `en` rises.

```
              vset1 ──┐                      vset2 ──┐
   en ──► bias_gen ──►├─ rail_regulator ─ vdd1       ├─ rail_regulator ─ vdd2
          (start-up,  │   (error_amp +    │          │   (error_amp +    │
           fast start)│    PMOS pass)     │          │    PMOS pass)     │
                      └───────────────────┼──────────┴───────────────────┤
                                          ▼ vdd1                         ▼ vdd2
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

## Results

Every figure below is from the schematic (hand-written netlists with estimated wire loads, no layout yet),
made by the full sign-off run `signoff run signoff/probiq.toml` of 2026-12-23, which ended SIGNOFF OPEN. Each row
holds at every corner of the specification unless it names fewer. "Worst" is the worst corner or mismatch sample.

| row | limit | typical | worst | where | status |
|---|---|---|---|---|---|
| edge_low | at most 120 MHz | 50.9 MHz | 89.2 MHz | fast_hot | met |
| edge_high | at least 180 MHz | 323.8 MHz | 223.6 MHz | slow_hot | met |
| ripple (150 MHz edge) | at most 1 dB | 0.12 dB | 0.24 dB | slow_cold | met |
| ripple_mismatch (5 samples) | at most 1 dB | | 0.15 dB | sample 4 | met |
| hd3 (200 mVpp, 10 MHz) | at most -40 dBc | -65.0 dBc | -62.7 dBc | fast_cold | met, and the -45 dBc stretch goal |
| dc_gain (120, 150, 180 MHz) | at least 40 dB | 53.8 dB | 46.3 dB | slow_cold | met |
| dc_gain_mismatch (10 samples) | at least 40 dB | | 38.3 dB | sample 5 | missed, pending (3 of 10 samples) |
| dc_gain_untrimmed | reported | 30.3 dB | 28.9 dB | slow_hot | reported |
| wake (120, 150, 180 MHz) | at most 200 ns | 99.2 ns | 117.9 ns | slow_cold | met; the 100 ns stretch goal is missed at three corners |
| noise (1 MHz to the edge) | at most 400 uVrms | 245 uVrms | 280 uVrms | slow_hot | met |
| power (150 MHz edge) | at most 60 mW | 37.6 mW | | typical only | met |
| disabled_current | at most 5 uA | | 0.040 uA | fast_hot only | met |
| function (10 MHz gain, woken from en) | -1 to 1 dB | 0.03 dB | -0.09 dB | fast_cold | met |
| function_typical (10 MHz less 400 MHz) | at least 35 dB | 41.7 dB | | typical only | met |
| vdd1_phase_margin | at least 45 deg | 71.1 deg | 65.8 deg | fast_cold | met |
| vdd1_gain_margin | at least 10 dB | 24.3 dB | 22.6 dB | fast_cold | met |
| vdd2_phase_margin | at least 45 deg | 70.0 deg | 65.4 deg | fast_cold | met |
| vdd2_gain_margin | at least 10 dB | 26.6 dB | 25.4 dB | fast_cold | met |
| bias_startup | at most 100 ns | 13.5 ns | 16.6 ns | slow_cold | met |
| model_edge | at most 3 % | | | | not built, pending |

The planted fault (the Vdd1 compensation capacitor at a tenth of its value) is caught by the vdd1_phase_margin
row in the same run. Not built yet, and listed in `signoff/pending`: the error and noise model with its row and
its planted fault, the use of biquad_hq's extraction in these rows, the runs at the crossings of the corner ranges outside CI, and the record of what changed from the 5 V double-poly original.
biquad_hq is drawn, and its own sign-off run (`signoff run signoff/biquad_hq.toml`: DRC, LVS, extraction, the
hq_hd3 row and the layout fault) passes; doc/layout.md gives its figures.

### Bench CPU time

CPU seconds of each bench run (the bench and its ngspice runs), printed by the bench as `cpu_s` in the same
sign-off run. The plan's budget is 150 s for a transient bench (hd3, wake, power, disabled, function, startup) and
36 s for the others. gm_gain, stability and edge at slow_cold miss it, and that is listed as pending.

| bench | typical | slow_cold | slow_hot | fast_cold | fast_hot |
|---|---|---|---|---|---|
| edge | 30.3 | 37.7 | 34.5 | 26.7 | 26.8 |
| ripple | 24.4 | 30.5 | 28.5 | 30.2 | 30.5 |
| hd3 | 49.1 | 58.2 | 56.4 | 57.5 | 57.5 |
| gm_gain | 57.5 | 73.1 | 72.1 | 58.2 | 42.9 |
| wake | 81.0 | 86.4 | 91.4 | 81.5 | 68.9 |
| noise | 21.5 | 29.8 | 33.4 | 33.4 | 31.3 |
| power | 30.0 | | | | |
| disabled | | | | | 4.2 |
| function | 65.8 | 71.1 | 77.6 | 73.7 | 73.4 |
| stability | 41.3 | 47.2 | 43.5 | 46.5 | 37.7 |
| startup | 6.8 | 6.3 | 5.8 | 6.9 | 6.5 |

The mismatch samples at typical took 22.8 to 24.5 s (ripple) and 52.1 to 61.2 s (gm_gain), and the fault's
stability runs 38.4 to 54.8 s. The whole run took 50 CPU minutes and 7 minutes on eight cores.

### How the benches work

The testbench drives the filter from a 100 ohm differential source centred on vcm, loads each output with
200 fF, drives en through 50 ohm with a 1 ns edge, and drives vset1 and vset2 through 10 kohm. A tuned bench
searches vset1 by secant steps until a freshly trimmed edge lies within 0.2 % of its target, and trims vset2 at
every step for the flattest passband from 1 MHz to 0.8 of the edge. It prints the edge it reached. The gm_gain
bench holds eight cells on rails made by the regulators, each at the DC voltages of its place in the tuned filter,
and reads each cell's DC gain at the filter's own vset2. The wake bench measures the edge sensitivity to both rails
and, at each of the 120, 150 and 180 MHz tunings, runs one transient in which en first rises on a fully discharged
filter and then falls for short off times (10 and 50 ns at 150 MHz, 30 ns at the others). It
times every wake and prints each rail's peak above its final value, and the row takes the slowest wake. The
disabled bench starts enabled, drops en, and prints the time until the supply current stays under the
specification's 5 uA before it takes the disabled current from the same transient. The stability bench breaks
each regulator loop at its sense input, with the whole filter tuned to 120 and 180 MHz as load.

## Running it

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), GNU make, Python 3 with
venv, and the sign-off tool `signoff`. Only a run whose last line is SIGNOFF PASS is signed off; the rows that are
not met yet, and the parts not built yet, are listed in `signoff/pending`.

```
make typical    # every bench once at the typical corner, printing its rows
make layout     # build/layout/biquad_hq.gds from the kit's PCells
make picture    # doc/biquad_hq_layout.png from that GDS
make crossings  # each block's shortest bench at the crossings of the corner ranges, into doc/crossings.md
make test       # the unit tests, then every configuration in signoff/, whole
```

`make` sets up a virtual environment in build/venv with numpy, scipy, matplotlib and pytest on the first call.
Each bench is a Python command under benches/ that the sign-off tool runs once per corner and mismatch sample,
with the corner's models in `$SIGNOFF_HEADER` and the circuits in `$SIGNOFF_NETLIST`. One bench can be run while
designing with `signoff sim signoff/probiq.toml BENCH --corner typical` (with build/venv/bin first on PATH).

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block |
| benches/ | one command bench per bench name of the specification |
| probiq/ | testbench, trim and tuning search, ngspice runner and the measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| crossings/ | the configuration of the crossing runs, which CI does not run |
| tests/ | unit tests of the measurements and searches, their inputs, and the planted faults |
| layout/ | the KLayout script that draws biquad_hq, and the one that pictures it |
| doc/ | the plan review table, the design failures, the layout of biquad_hq and the generated record of the crossing runs |
