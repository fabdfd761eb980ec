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
make layout                                  # build/layout/biquad_hq.gds, about a second
make extraction                              # Magic's extraction and the merged netlist, a few seconds
signoff run signoff/biquad_hq.toml           # DRC, LVS, extraction, rows and the layout fault, under a minute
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

From the CI run of commit 7e0730b (`signoff run signoff/biquad_hq.toml` inside `.ci/run`, SIGNOFF PASS: DRC
clean, LVS match, the planted fault caught by LVS). The block is extracted with its fingers merged, and the
reference is the schematic at the same set points.

| corner | vset2 (V) | HD3 (dBc) | peak, schematic (MHz) | peak, extracted (MHz) | shift (%) | peaking shift (dB) | CPU (s) |
|---|---|---|---|---|---|---|---|
| typical | 1.8667 | -69.69 | 120.22 | 120.61 | 0.32 | 0.021 | 36.1 |
| slow_cold | 1.8806 | -61.11 | 89.11 | 89.19 | 0.09 | 0.017 | 39.4 |
| slow_hot | 1.8697 | -65.75 | 84.01 | 84.07 | 0.08 | 0.019 | 30.8 |
| fast_cold | 1.8602 | -76.75 | 173.75 | 174.81 | 0.61 | 0.022 | 36.6 |
| fast_hot | 1.8423 | -78.38 | 144.91 | 145.74 | 0.58 | 0.025 | 31.2 |

The limits are -40 dBc for HD3, 2 % for the peak shift and 0.15 dB for the peaking shift. The CPU time is the
bench's own figure (its ngspice runs included). Magic's extraction holds 832 fF of wiring capacitance in all.

The extracted block is a little faster than the schematic, because the schematic's transistors use the kit's
pre-layout parameters (pre_layout=1, wider overlap and fringe capacitance), which the extracted ones drop. With
the first 0.125 pF capacitor unit, a hand run of the typical deck with pre_layout=0 on every gm_cell transistor
peaked 6.2 % above the extraction, against 7.0 % for the kit's pre-layout estimate.

## The C2 node

Capacitance on each C2 node in Magic's extraction of the present layout (0.154 pF units, every wiring capacitor
that touches the net, read from build/extracted/magic/biquad_hq.spice of `make extraction` at commit 7e0730b), against the schematic's estimate of about
15 fF of wire per side plus the cells' pins:

| | outp (fF) | outn (fF) |
|---|---|---|
| all wiring capacitance on the net | 113.4 | 117.1 |
| to the other C2 node | 21.2 | 21.2 |
| to n1p and n1n | 20.2 | 25.2 |
| to vdd1, vdd2 and vssa | 72.0 | 70.7 |

With the first 0.125 pF units the nets carried 111.5 and 115.1 fF, and an extraction of that layout with the four
gm_cells taken out left about 21 and 24 fF outside the cells (top-level wiring and the edges of the three C2
units), close to the schematic's 15 fF. The rest, about 90 fF, lies inside G3 (its output drains, the gates of
inverters 3 to 6 and their Metal1 stripes next to the source stripes) and G4 (its input gates). Most of it is
drawn by the PCells themselves, and the schematic carries it in the pre-layout device parameters rather than as
wire, which is why the peak moves up and not down. The first floorplan, with the array left of the cells and a
feed line under it, had 118.9 and 119.5 fF with 24.5 fF between the two nodes.

## In the whole filter

Every row of signoff/probiq.toml simulates this extraction. The crossings of the corner ranges ran on it too
(doc/crossings.md). In the gain bench's mismatch samples, biquad_hq's four places are read on schematic cells
with draws of their own, because the flat extraction can't be mirrored cell by cell.
