# Layout of biquad_hq

biquad_hq is the one drawn block of PROBIQ. layout/biquad_hq.py places the kit's PCells (nmosHV, pmosHV, cmim,
ntap1, ptap1) one at a time and wires them with plain rectangles. It reads every size and count from
circuits/gm_cell.sp and circuits/biquad_hq.sp, so a resized cell only needs `make layout` again. It was tried with
odd finger counts, other lengths and widths for inverters 3 to 6, an 8 um capacitor unit and a fourth C2 unit, and
each variant passed DRC and LVS.

![biquad_hq](biquad_hq_layout.png)

The picture is made by `make picture` (KLayout's LayoutView on build/layout/biquad_hq.gds, with the kit's layer
colours).

## Floorplan

The capacitor array sits at the bottom, and the four gm_cells are stacked above it. The cells on the C2 node
(G3 and G4) are the two lowest, so the C2 wiring is short.

The array is a 7 x 7 grid of cmim units: a 5 x 5 core with 22 C1 and 3 C2 units, inside a ring of 24 dummies. C2
takes the middle three places of the middle column, and C1 fills the rest of the core in point-symmetric pairs,
so both share the array's centre. Half of the units of each capacitor are turned round (top plate on the other
node), alternating through the core. Every unit drops its top plate (TopMetal1 strap, TopVia1 island) and its
bottom plate (Metal5 margin) to Metal3 stubs, which run right to Metal4 buses in the channel beside the column.
Each channel carries only the nets of its own column. In the C2 column the two C2 nodes take the outer buses, with
C1 and vssa between them, and their buses run straight up to the tracks of G3 and G4. The other nets leave the
array on Metal3 feed lines above it. Dummies have both plates on vssa.

A gm_cell is one NMOS row and one PMOS row facing a channel of four Metal3 tracks (inputs in the middle, outputs
outside). Inverter pairs 1 and 2, 3 and 6, and 4 and 5 are interdigitated in ABBA order from units of two fingers
(one finger where ng is odd), with a dummy unit at each end whose gate, source and drain are on the rail. NMOS
reach the tracks on Metal2 and PMOS on Metal4. The PMOS of pairs 1, 2, 3 and 6 share a vdd1 well and pair 4 and 5
has its own vdd2 well, each with an ntap1 strip under its rail; the NMOS rail lies on a ptap1 strip. The two
feedthrough capacitors sit over the channel's exit, between the Metal2 rail straps and the signal buses.

| port | layer | where |
|---|---|---|
| inp, inn | Metal4 | signal buses left of the cells, at G1's tracks |
| outp, outn | Metal4 | buses above the C2 column, at G4's tracks |
| vdd1, vssa | Metal2 | straps left of the rows, at the top |
| vdd2 | Metal2 | strap right of the rows, at the top |

## Building and checking

```
make layout                                   # build/layout/biquad_hq.gds, about a second
signoff extract signoff/biquad_hq.toml biquad_hq   # LVS match and build/extracted/biquad_hq.spice
make signoff-hq                               # signoff run signoff/biquad_hq.toml: DRC, LVS, extraction, rows, fault
```

signoff/biquad_hq.toml lists gm_cell with no layout, because the LVS of biquad_hq needs its subcircuit. Its bench
hq_block (benches/hq_block.py) drives biquad_hq alone from its own rail_pair and bias_gen, from the 100 ohm source
centred on vcm_ref's trip point, into 200 fF per output. At vset1 = 1.9 V it trims vset2 on the schematic block
for the ideal peaking of a Q = 2.18 lowpass (7.00 dB over the gain at 1 MHz), then simulates the extracted block
at the same set points. It prints HD3 at 200 mVpp and 10 MHz (the locked row hq_hd3), and the extracted block's
peak frequency and peaking against the schematic's (rows hq_peak_shift and hq_peaking_shift, whose limits are
explained beside them in the configuration).

Magic writes one transistor for every finger (400 in all, 96 of them in the dummies, against 48 instances in the
schematic), and the whole filter ran several times slower on that netlist. `make extraction` therefore runs
`signoff extract` once more into build/extracted/magic/ and merges the parallel fingers into multi-finger devices
(probiq/extraction.py), keeping every capacitor, and both configurations simulate that netlist through the
`extracted` key of biquad_hq. signoff/probiq.toml lists biquad_hq with its layout and leaves probiq itself out,
because a listed parent would hide the layout, and every deck includes circuits/probiq.sp after the cells.

The merge changes the response a little. At typical the extracted block peaks at 120.61 MHz merged and 121.00 MHz
finger by finger (0.32 % apart), with 7.023 and 7.072 dB of peaking, and at fast_cold 174.81 and 175.52 MHz
(0.40 %) with 7.024 and 7.093 dB (`signoff sim signoff/biquad_hq.toml hq_block`, once with `-D merged=` for
Magic's own netlist, at commit 3bb3ef5). The merged devices are modelled as the schematic's multi-finger devices
are, while single fingers each get the model's edges of a lone device, which most likely accounts for the
difference. The hq_block run took 21 s merged and 70 s finger by finger at typical.

## Results

From `signoff run signoff/biquad_hq.toml -j 2` of 2026-12-23 (SIGNOFF PASS: DRC clean, LVS match, the planted
fault caught by LVS). The block is extracted and the reference is the schematic at the same set points.

| corner | vset2 (V) | HD3 (dBc) | peak, schematic (MHz) | peak, extracted (MHz) | shift (%) | peaking shift (dB) | CPU (s) |
|---|---|---|---|---|---|---|---|
| typical | 1.8623 | -70.0 | 134.76 | 135.95 | 0.88 | 0.082 | 75.3 |
| slow_cold | 1.8777 | -61.8 | 100.43 | 100.95 | 0.52 | 0.060 | 81.4 |
| slow_hot | 1.8656 | -66.6 | 94.69 | 95.19 | 0.53 | 0.065 | 71.1 |
| fast_cold | 1.8552 | -76.6 | 193.57 | 196.11 | 1.31 | 0.106 | 83.8 |
| fast_hot | 1.8359 | -78.9 | 161.48 | 163.51 | 1.26 | 0.105 | 67.4 |

The limits are -40 dBc for HD3, 2 % for the peak shift and 0.15 dB for the peaking shift. The CPU time is the
bench's own figure (its ngspice runs included), under the plan's 150 s for a transient bench.

The extracted block is a little faster than the schematic, because the schematic's transistors use the kit's
pre-layout parameters (pre_layout=1, wider overlap and fringe capacitance), which the extracted ones drop. In a
hand run of the same typical deck with pre_layout=0 on every gm_cell transistor, the schematic peaked at
144.98 MHz. So the drawn wiring pulls the peak 6.2 % below the bare devices, against 7.0 % for the kit's
pre-layout estimate.

## The C2 node

Capacitance on each C2 node in the extraction (Magic, capacitance only, every capacitor that touches the net),
against the schematic's estimate of about 15 fF of wire per side plus the cells' pins:

| | outp (fF) | outn (fF) |
|---|---|---|
| all capacitance on the net | 111.5 | 115.1 |
| to the other C2 node | 20.4 | 20.4 |
| to n1p and n1n | 19.8 | 24.7 |
| to vdd1, vdd2 and vssa | 71.4 | 70.0 |
| top-level wiring and the edges of the three C2 units | about 21 | about 24 |

The last line comes from the same Magic extraction of the layout with the four gm_cells taken out, so it is the
part outside the cells, close to the schematic's 15 fF. The other 90 fF or so lie inside G3 (its output drains,
the gates of inverters 3 to 6 and their Metal1 stripes next to the source stripes) and G4 (its input gates).
Most of that is drawn by the PCells themselves, and the schematic carries it in the pre-layout device parameters
rather than as wire, which is why the peak moves up and not down. The first floorplan, with the array left of the
cells and a feed line under it, had 118.9 and 119.5 fF with 24.5 fF between the two nodes.

## Not done yet

signoff/probiq.toml does not yet simulate the extraction, so the filter's rows are still on the schematic of
biquad_hq. The crossings of the corner ranges and mismatch were not run on the extracted block.
