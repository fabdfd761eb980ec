# PROBIQ datasheet

PROBIQ is a fourth-order 0.1 dB Chebyshev lowpass for the anti-aliasing front of an optical-link receiver lane. It
is a gm-C filter whose -3 dB edge is programmed from 120 to 180 MHz by one set point, and it drives the lane's
200 fF sampler directly. It is built on IHP SG13G2 thick-oxide devices with MIM capacitors and runs from one 3.0
to 3.6 V supply. When the lane is gated off it draws only leakage, and it filters again within 200 ns of `en`.

## How it works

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
| vset1 | input | 1.45 to 2.9 V, high impedance | vdd1 set point, which sets the edge |
| vset2 | input | 1.25 V to vset1, high impedance | vdd2 set point, the DC-gain trim for each vset1 |
| inp, inn | input | common mode at vcm ±100 mV | 200 mVpp differential nominal, DC coupled |
| outp, outn | output | common mode near vdd1 / 2 | drive the 200 fF sampler directly, with no buffer |
| vcm | output | about vdd1 / 2 | input common-mode reference for the stage in front, high impedance |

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
every step, which stops when the edge is within 0.2 % of its target.

The table gives the set points at the three main tunings at each corner, from the gain bench's tunings. The plot
shows the responses at typical against the ideal 0.1 dB Chebyshev lowpass with the same edge (transistors with
biquad_hq extracted, `make plots`, whose runs are named in doc/plots.md).

![response over the tuning range](datasheet_response.png)

<!-- begin generated tuning -->
Generated by `python -m probiq.datasheet` from the run of `signoff run signoff/probiq.toml` at commit 9c19ea9 (2026-12-23).

| corner | vset1 at 120 MHz (V) | vset1 - vset2 (mV) | vset1 at 150 MHz (V) | vset1 - vset2 (mV) | vset1 at 180 MHz (V) | vset1 - vset2 (mV) |
|---|---|---|---|---|---|---|
| typical | 1.828 | 29.8 | 1.978 | 39.9 | 2.134 | 51.0 |
| slow_cold | 1.996 | 28.9 | 2.138 | 38.8 | 2.291 | 49.3 |
| slow_hot | 2.080 | 49.4 | 2.300 | 68.2 | 2.540 | 94.9 |
| fast_cold | 1.624 | 18.5 | 1.733 | 23.5 | 1.845 | 28.9 |
| fast_hot | 1.666 | 32.5 | 1.833 | 43.4 | 2.005 | 56.7 |
<!-- end generated tuning -->

## Power gating

With `en` low every bias branch is off, both pass gates sit at vdda and both rails are pulled to vssa. When `en`
rises, the bias generator's one-shot charges the bias and pass-gate nodes near their operating points. A start
amplifier in each regulator then ramps its rail until a latched comparator trips, 40 to 90 mV below the set point
(schematic decks of the first wake, made while the start circuits were designed), and the regulator settles the rail from there. vdd2 is made to follow vdd1 rather than lead it, because a vdd2 far above its trim makes the net output
conductance strongly negative. The wake ends when the edge, computed from both rails and their measured
sensitivities, is within 2 % of its final value and the output common mode within 20 mV.

The plot shows one wake from a full discharge at typical and 150 MHz (transistors with biquad_hq extracted, `make
plots`). vdd2 follows vdd1, the output common mode follows vdd1 / 2, and the wake ends when the edge has settled.

![wake-up](datasheet_wake.png)

The wake bench wakes the filter from a full discharge at 120, 150 and 180 MHz, and again after 10 and 50 ns off
at 150 MHz and after 30 ns off at the other two. The table gives the longest wake at each tuning and the largest
rail overshoot over all of them.

<!-- begin generated wake -->
Generated by `python -m probiq.datasheet` from the run of `signoff run signoff/probiq.toml` at commit 9c19ea9 (2026-12-23).

| corner | wake at 120 MHz (ns) | wake at 150 MHz (ns) | wake at 180 MHz (ns) | largest rail overshoot (mV) |
|---|---|---|---|---|
| typical | 96.9 | 97.8 | 97.9 | 14.6 |
| slow_cold | 114.7 | 121.2 | 125.8 | 35.8 |
| slow_hot | 127.3 | 127.8 | 173.6 | 5.8 |
| fast_cold | 68.0 | 69.6 | 69.3 | 24.6 |
| fast_hot | 101.9 | 94.7 | 78.5 | 9.6 |

At fast_hot the supply current falls to 0.0454 uA, 217 ns after en falls.
<!-- end generated wake -->

## Performance

Every row of the specification at every corner, from the last whole sign-off run, the CI run (`.ci/run` on a
fresh clone with an empty HOME) of commit 9c19ea9. The circuits and benches of that commit are those described here. The "from" column says where the
figure comes from: the transistors with biquad_hq simulated from its extraction (Magic's capacitance-only
extraction of the drawn layout, with its parallel fingers merged), the transistors as schematics, or the error and
noise model. The sign-off tool's own table calls all of them "schematic", because it names the listed cells that
have no layout. Mismatch rows give the worst of their fixed-seed samples at typical.

<!-- begin generated performance -->
Generated by `python -m probiq.datasheet` from the run of `signoff run signoff/probiq.toml` at commit 9c19ea9 (2026-12-23).

| row | limit | typical | slow_cold | slow_hot | fast_cold | fast_hot | mismatch, worst | from |
|---|---|---|---|---|---|---|---|---|
| edge_low | at most 120 MHz | 45.7 | 15.1 | 30.8 | 74.58 | 81 |  | extracted biquad_hq |
| edge_high | at least 180 MHz | 293.6 | 252 | 201.1 | 387.6 | 305.9 |  | extracted biquad_hq |
| ripple | at most 1 dB | 0.1355 | 0.2361 | 0.2255 | 0.1566 | 0.1705 |  | extracted biquad_hq |
| ripple_mismatch | at most 1 dB |  |  |  |  |  | 0.1955 (sample 2 of 5) | extracted biquad_hq |
| hd3 | at most -40 dBc | -61.81 | -60.32 | -65.3 | -59.55 | -63.74 |  | extracted biquad_hq |
| hd3_stretch | at most -45 dBc (stretch) | -61.81 | -60.32 | -65.3 | -59.55 | -63.74 |  | extracted biquad_hq |
| dc_gain | at least 40 dB | 59.96 | 53.99 | 54.81 | 45.61 | 45.25 |  | extracted biquad_hq |
| dc_gain_mismatch | at least 40 dB |  |  |  |  |  | 39.01 (sample 6 of 10) | extracted biquad_hq |
| dc_gain_untrimmed | reported (stretch) | 29.96 | 30.52 | 28.38 | 30.87 | 28.75 |  | extracted biquad_hq |
| wake | at most 200 ns | 97.89 | 125.8 | 173.6 | 69.57 | 101.9 |  | extracted biquad_hq |
| wake_stretch | at most 100 ns (stretch) | 97.89 | 125.8 | 173.6 | 69.57 | 101.9 |  | extracted biquad_hq |
| noise | at most 400 uVrms | 245.8 | 226 | 281 | 212.5 | 267.2 |  | extracted biquad_hq |
| power | at most 60 mW | 45.54 |  |  |  |  |  | extracted biquad_hq |
| disabled_current | at most 5 uA |  |  |  |  | 0.0454 |  | extracted biquad_hq |
| function | -1 to 1 dB | -0.007 | 0.008 | 0.039 | -0.114 | -0.077 |  | extracted biquad_hq |
| function_typical | at least 35 dB | 42.01 |  |  |  |  |  | extracted biquad_hq |
| vdd1_phase_margin | at least 45 deg | 73.51 | 74.92 | 77.94 | 68.96 | 73.12 |  | extracted biquad_hq |
| vdd1_gain_margin | at least 10 dB | 25.63 | 26.53 | 27.42 | 24.11 | 25.02 |  | extracted biquad_hq |
| vdd2_phase_margin | at least 45 deg | 72.06 | 73.66 | 76.16 | 67.84 | 71.95 |  | extracted biquad_hq |
| vdd2_gain_margin | at least 10 dB | 27.71 | 28.69 | 29 | 26.62 | 27.1 |  | extracted biquad_hq |
| bias_startup | at most 100 ns | 13.61 | 16.64 | 14.11 | 11.17 | 11.16 |  | schematic |
| model_edge | at most 3 % | 0.293 | 0.271 | 0.278 | 0.331 | 0.334 |  | model against transistors, extracted biquad_hq |
<!-- end generated performance -->

The gain bench tunes the whole filter with biquad_hq extracted, but it reads biquad_hq's four cells on schematic
gm_cells at their places' voltages, because the extraction is flat. In the mismatch samples only biquad_lq's four
cells carry the filter's own draws.

Two figures are not met. The transconductor DC gain under mismatch misses 40 dB in one of ten samples at typical.
Three recorded attempts did not close it, and the cause and the best figure are in "Design failures" (DC gain
under mismatch). The 100 ns wake is a stretch goal and is missed at the slow corners and fast_hot.

## Error and noise model

The model (model/, Python with numpy and scipy) holds each gm_cell as a differential two-port: g, net output
conductance, input, output, forward and reverse capacitance and an output noise current density. It takes these
from AC and .noise runs of one gm_cell at the tuned filter's rails and common mode, in the same run and at the
same corner. For biquad_hq it simulates the cell as the extraction holds its transistors, with the kit's
pre-layout estimate of overlap and fringe capacitance off. Each section is the nodal equations of its four cells
and every capacitor on its nets, read from the netlist that the transistors simulate (the MIM arrays and wire
loads of biquad_lq, and every capacitor of biquad_hq's extraction), with the 100 ohm source and the 200 fF
sampler. It predicts the response (edge, ripple, DC gain, group delay) and the output noise spectrum.

The model bench tunes the transistor filter to 150 MHz and compares the model at those rails. Its edge error is
the model_edge row (at most 3 %), and its noise error, over the same band, is reported beside it.

The plot compares the output noise spectra at typical and 150 MHz, from .noise on the transistors and from the
model in the same run (`make plots`).

![output noise](datasheet_noise.png)

<!-- begin generated model -->
Generated by `python -m probiq.datasheet` from the run of `signoff run signoff/probiq.toml` at commit 9c19ea9 (2026-12-23).

| corner | transistors' edge (MHz) | model's edge (MHz) | edge error (%) | transistors' ripple (dB) | model's ripple (dB) | transistors' noise (uVrms) | model's noise (uVrms) | noise error (%) |
|---|---|---|---|---|---|---|---|---|
| typical | 149.85 | 150.29 | 0.29 | 0.136 | 0.156 | 245.8 | 242.4 | -1.39 |
| slow_cold | 149.89 | 150.30 | 0.27 | 0.236 | 0.240 | 226.0 | 222.3 | -1.61 |
| slow_hot | 150.16 | 150.58 | 0.28 | 0.226 | 0.246 | 281.0 | 276.0 | -1.77 |
| fast_cold | 150.07 | 150.56 | 0.33 | 0.157 | 0.170 | 212.5 | 210.6 | -0.89 |
| fast_hot | 150.01 | 150.51 | 0.33 | 0.171 | 0.172 | 267.2 | 263.8 | -1.27 |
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
| rails | an op-amp with a bipolar follower, vdd1 from 3.0 to 4.2 V (Chapters 3.2 and 4.2) | a folded-cascode error amplifier with a PMOS pass device, vdd1 from 1.45 to 2.9 V | 100 mV of dropout from 3.0 V, a loop stable with the whole filter as load, and power gating |
| tuning range | 39 to 61 MHz, with a 50 MHz passband edge (Chapter 4.2) | 120 to 180 MHz -3 dB edge at every corner | the lane's data rates |
| DC-gain trim | vdd2 assumed to come from an automatic tuning loop (Chapter 4.2) | vset2 trimmed by the lane for each vset1 | the on-chip master-slave loop is later work |
| wake | none: the filter is always on | en with a fast-start bias and start amplifiers, 200 ns wake | lanes are power-gated between bursts |
