# Design failures

Each entry is a failure met while building PROBIQ, with its cause and the fix. Every figure is from the schematic
unless it says extracted, and names its run. "The first sign-off run" is the full `signoff run
signoff/probiq.toml` at commit c31f79f, and "the sign-off run" is the latest one, whose figures are in the README.
"A gm_gain run" is `signoff sim signoff/probiq.toml gm_gain` at the corner and sample count given, on the commit
named. The block decks were run outside sign-off, on the same models and corner settings, to design one block
against the whole filter as its load.

## Plan against simulation

**Vdd2 carries a third of the Vdd1 current, not an eighth.** In an operating-point deck of the two biquads and
vcm_ref on ideal rails (vdd2 35 mV below vdd1), the filter draws 8.0 mA from vdd1 and 2.3 mA from vdd2 at typical
and 1.9 V, and 48 and 17 mA at 2.9 V. The self-connected inverters 4 and 5 are as large as the cross-coupled 3 and
6, so they carry as much current. The Vdd2 regulator was sized for this load, with a 400 um pass device against
1000 um for Vdd1.

**The trim offset moves far less than the plan's 0.3 V per volt of vset1.** In the CI run of commit 9c19ea9
(biquad_hq extracted) at typical, vset1 - vset2 is 29.8, 39.9 and 51.0 mV at the 120, 150 and 180 MHz tunings
(gm_gain bench) and 137 mV at the top of the edge bench's range. The trim still spans 0.4 V below vset1 on its first grid, so the measured offset only
sets how narrow a later trim may start.

## Regulators

**Wake took 220 to 320 ns in the first cut** (the regulator's own wake deck). The error amplifier's 80 uA tail
had to slew 10 pF of pass gate by 0.8 to 1.5 V, and nbias only arrives about 20 ns after en. A start amplifier
biased by the start pulse alone now drives the pass gate for the first 30 ns, and the Vdd1 decoupling was cut to
70 pF.

**The start amplifier leaked into the pass gate after start fell.** The pair conducted from its diode PMOS to the
gate through the floating tail, which left vdd1 15 mV low and the loop with 4 dB of DC gain at slow_hot and 2.5 V
(the regulator's own loop deck). A series switch on the gate side and a pull-up on the mirror keep it off.

**Pre-charging the pass gate from a replica diode made wake worse** (124 to 185 ns and vdd2 overshoot up to 1.2 V
in the regulator's own wake deck), because one pre-charge current can't fit loads from 1 to 50 mA. It was dropped
for the start amplifier.

**Vdd2 had 33 degrees of phase margin at slow_cold and 1.6 V** with 1.2 pF of compensation and 30 pF of
decoupling (the regulator's own loop deck), because the output pole of the lightest load sat too low. Raised to
4 pF and 45 pF.

**A tenth of the Vdd1 compensation did not break the loop.** With 3 pF of compensation the pass device's own
gate capacitance (about 2.5 pF in the loop) was as large as the capacitor, so a tenth of it only doubled the
unity-gain frequency. The planted fault went uncaught in a sign-off run of that design, with 48 to 56 degrees of
phase margin. A sound regulator has its compensation capacitor set the dominant pole. The Vdd1 capacitor is now
15 pF, and the error amplifier is built of three identical slices so that its transconductance and slew current
rise with it while every bias point stays where it was. In the CI run of commit 9c19ea9 the fault takes the
phase margin to 31.5 to 40.9 degrees at every corner.

**With the 15 pF capacitor and the first start tail, wake grew to 98 to 183 ns** (the regulator's own wake deck),
because a 0.5 um start tail can't pull the 17.5 pF gate node far in 30 ns, and afterwards the amplifier slews it
at only about 14 mV/ns. The start tail was widened to 3 um. A 4 um tail overshot vdd1 by 300 to 400 mV at the fast
corners and settled later, so 3 um gave the best worst case.

**vdd2 dipped while vdd1 was still low (closed by the equal ramps in Wake-up).** The cross-coupled PMOS devices of the cells conduct backwards from
the outputs into vdd1, so Vdd2 sees a heavy load until vdd1 comes up. In the regulator's own wake deck vdd2 dips
74 to 120 mV below its final value at fast_cold. The wake row still holds (117.9 ns at worst in the sign-off run).
Holding the Vdd2 start amplifier until vdd1 follows is the likely fix and has not been tried.

## DC gain under mismatch

The dc_gain_mismatch row holds the worst of the eight cells at the filter's own vset2 trim in each of 10 samples at
typical. The passband trim sets vset2, and with it the mean net conductance of the cells, so the row depends on
where the flattest passband leaves that mean as much as on the spread of the cells around it.

**The gain bench read other cells than the filter's.** The gain deck held its eight cells after the rails, while
the filter expanded its support blocks first, so the cells took other mismatch draws. The deck now expands the
biquads' cells and capacitors in the filter's order, probiq expands its biquads first, and the bench checks that the
cells' DC currents add up to zero on every node of the filter. In the typical 10-sample gm_gain run at commit
adbc2a9 the largest sum is 0.0003 uA. With one extra capacitor put ahead of the cells in the gain deck, the
same check left 20 and 37 uA on a node in samples 1 and 2, so a deck that reads other cells fails. With the
filter's own draws and the first capacitors, 1 of 10 samples was under 40 dB (38.23 dB in sample 5, a run on
commit 557b266), and the mean net conductance at 150 MHz ranged from -0.65 to +0.04 % of g.

**Attempt 1: the feedthrough capacitors barely move the trim.** Typical gm_gain runs with the feedthrough
capacitors at 30, 38, 44 and 50 fF (commit 557b266 with only those changed) left the mean net conductance at
150 MHz at -0.46, -0.35, -0.31 and -0.34 % of g. The trim grid itself moves the mean by about 0.05 %, so the lever
is only about 0.005 % per fF, and centring would have needed about 110 fF, twice the gate-drain capacitance that the
capacitors cancel. They were left at 50 fF.

**Attempt 2: the sections' Q was low at zero net conductance.** A second-order fit to each section's response in
the tuned filter (typical, 150 MHz, AC runs of the testbench at several vset2 on commit 557b266) gave Q of 0.609 and 2.148 where the
cells' net conductance is zero, and 0.615 and 2.202 at the flattest trim. Both sections were short of the Q that the
trim wants by 1 to 2.5 %, so the trim bought it back with a negative mean conductance (-0.34 % of g). The likely
cause is less cell capacitance on C1 than the plan estimated, which the fit can't tell apart from other causes.
From the fit, biquad_hq's unit capacitor
was raised from 0.125 to 0.154 pF, which raises C1 more than C2 because C2 holds the fixed sampler, and biquad_lq's
capacitors were set for the same Q and section ratio (0.40 to 0.63 pF and 4.17 to 4.70 pF). The typical mean moved
to +0.06 % of g at 150 MHz, and in the typical 10-sample gm_gain run at commit adbc2a9 every sample held 40 dB
(41.16 to 48.25 dB, the worst at sample 8 on the positive side, +0.85 % of g). The edge at a given vset1 fell by
about 10 %, so 150 MHz now takes vset1 = 1.98 V at typical, and edge_high at slow_hot is 200.7 MHz. The corners
without mismatch give 44.8 dB (fast_hot) to 54.4 dB (slow_hot). These are edge and gm_gain runs at the other corners
on commit adbc2a9, with biquad_hq on its schematic.

**With biquad_hq extracted, 1 of 10 samples misses again.** Once the filter simulates the extraction, biquad_hq's
cells take the extraction's own draws, and the gain deck reads its four places with schematic cells of their own
draws. In the typical 10-sample gm_gain run at commit 3bb3ef5 the samples give 38.92 to 47.39 dB. Sample 6 misses
(mean -0.76 % of g at 120 MHz, lowest cell -1.13 %). Across the samples the mean at 150 MHz lies from -0.62 to
+0.35 % of g, while the eight cells of one sample spread 0.3 to 0.5 % of g either side of their mean, and g itself
spreads about 0.7 % from cell to cell. The passband trim pays each sample's Q errors with net conductance, so most
of the miss comes from the spread of the mean.
Other trim criteria don't narrow that spread. On the stored trim grids of the same run, a least-squares fit to the
ideal 0.1 dB response, up to 0.8 of the edge or up to the edge, and the flattest passband up to 0.6 of the edge
each moved the trimmed vset2 by 0 to 6 mV in the same direction in every sample, which shifts the mean without
narrowing the spread.

**Attempt 3: more matching area does not fit the nodes.** With the signal inverters at L = 0.6 um and the
common-mode inverters at L = 1 um (same W/L, 1.8 and 1.6 times the gate area), the typical gm_gain run on the
extracted block (scratch copy of commit 3bb3ef5) needed vset1 = 2.24 V for 150 MHz against 1.98 V, and the
trim could only reach 0.48 dB of ripple because the added gate capacitance raised biquad_lq's Q to 0.70 and
lowered biquad_hq's to 2.12 at zero net conductance. With the common-mode inverters alone at L = 1 um the
sections sat at Q 0.68 and 2.13 there. Recentring biquad_hq's Q by its unit capacitor, as in attempt 2, takes a
0.203 pF unit and puts about 5.9 pF of sqrt(C1 C2) on the section against 4.4 pF now, so 150 MHz would need about
18 % more g, near 57 mW of the 60 mW allowed at typical, and the 180 MHz edge at slow_hot (201 MHz now) would
fall to about 180 MHz. The C2 node can't carry the extra gate capacitance, as the plan review expected, so the
cell was left as it is. dc_gain_mismatch stays pending with its best figure, 39.01 dB in 1 of 10 samples with
biquad_hq extracted (sample 6 of the sign-off run at commit 9b5add9, after the new start circuits moved the rails'
draws).

## Bias generator

All figures here are from the bias generator's own decks and its start-up bench run outside sign-off.

**Start-up latched at 141 to 370 uA.** The start-up kick pulled the mirror gate to vssa and its sense sat on the
resistor top. With the gate that low the follower can't conduct, the resistor top stayed at 0.2 V and the kick
never released. The sense moved to nbias, which rises whenever the output branch runs, and the kick device was
made long (2 um).

**Kicking the resistor top or the follower gate started slowly** (32 to 45 ns from en), because the core nodes
then move at only about 20 uA. The kick now pulls the mirror gate, with the nbias sense above.

**A supply ramp with en already high gave no start pulse.** The one-shot's delay capacitor went to vssa, so its
node started at 0 V, which is already the state after the pulse. It now goes to vdda.

**nbias overshot to 1.35 V and settled in 23 ns at slow_hot**, from large mirror gates (8/2 um) and a late kick
release. The mirrors are now 4/1 um, with a wider sense and the long kick device.

**A switch that pre-charged nbias from the resistor top made the reference ring** for 55 ns, because it put the
output diode in parallel with the reference's own diode and made the loop regenerative. It was removed.

## Benches and measurements

**Every operating point of the whole filter fell back to gmin stepping** once the regulators were in, which made
a trim run four times slower than with ideal rails (7.8 s against 2.1 s for one 9-point trim run at typical). The
error amplifiers' bias mirrors (a PMOS diode fed from nbias) don't converge from a cold Newton start. Each bench
now saves one operating point per 0.1 V of vset1 and starts later decks from it with .nodeset lines. A saved
point from a far vset1 is worse than none (gmin stepping at every op of the edge bench at 2.9 V), so a new one is
made when vset1 moves further.

**The disabled operating point failed at slow_cold,** which voided the wake and function benches there in the
first sign-off run. With en low the filter floats on leakage alone, and at -20 C gmin and source stepping both
failed. Every testbench now has a 1 Tohm shunt on each node (under 1 nA of supply current in all), and the
records that start disabled no longer take the enabled operating point as their start.

**A recovered operating point was read as a failure.** The log check treated "gmin stepping failed" as fatal,
although source stepping then found the point. Only a failed source stepping or a transient operating point now
voids a run.

**The edge search missed its 0.2 % tolerance in a mismatch sample** of the gm_gain bench (sample 5 in the first
sign-off run, closest 119.76 MHz for 120 MHz after 8 steps). The trim grid ended at 3 mV of vset2, and at
245 MHz per volt of vdd2 that moved a fresh trim's edge by up to 0.4 MHz, more than the 0.24 MHz tolerance, so
the search chased grid noise. The trim grid now has 13 points and ends near 1 mV, and the search may take 10
steps. Every sample tunes in the later sign-off runs.

**The noise integral stopped short of the edge.** A decade sweep ending at the edge ends one step below it. The
noise sweep now runs to twice the edge and the integral is cut at the edge.

**The crossing record called the extracted runs schematic.** It took its netlist label from signoff's last line,
which names only the cells taken from schematics, so the runs of `make crossings` at commit 5ad7334 that simulate
biquad_hq's extraction were labelled schematic. The record now reads each run's netlist of cells, whose header
names an extracted cell, and labels those runs "schematic, biquad_hq extracted".

**hd3 missed its CPU budget once it took three tunings.** In the CI run of commit 7e0730b it took 150.7 CPU s at
slow_cold against the plan's 150 s. Its transient started the tone from the operating point and waited 100 ns
before the three analysed cycles, while the filter settles within a few ns. The record now starts analysing
after 40 ns, and the bench took 140.0 s at slow_cold and 121.2 s at fast_cold, with HD3 within 0.04 dB of the
longer record (`signoff sim signoff/probiq.toml hd3`).

**The failure notes quoted figures that their run did not give.** The trim offsets were given as 29, 38, 47 and
142 mV and the compensation fault's phase margin as 26 to 36 degrees, against 29.8, 39.9, 51.0 and 137 mV and 31.5
to 40.9 degrees in the CI run of commit 9c19ea9 that they stood for. The plan review table pointed to CPU times "in
the datasheet" that were in the README, against a 36 s budget that gm_gain and stability exceeded, and said that
the crossing runs covered the edge rows, which they do not run. Each figure now names its run and commit.

**Three tests could not catch what they guarded.** The datasheet's worst-sample test and the tuning grid's test put
the worst value at the same place in both orders, so code that picked by position passed. The wake test settled
the common mode at once, so a wake figure without its common-mode term passed. The CPU-time test could not fail
and did not show that ngspice's own CPU was counted. The worst value now sits in a middle sample that moves with
the order, for a min row and a max row, the wake tests have records whose common mode or differential output
settles last, and the CPU-time test counts a child that burns 0.3 s of CPU.

**The long records imported upwards.** probiq/records.py imported model/ while model/ imports probiq/. The records
moved to model/records.py, and a test fails if a module of probiq/ imports model/ or benches/.

**ngspice's meas with `when` on a vector made by `let` returned 0** instead of failing. Every crossing, settling
time and margin is measured in Python (probiq/measure.py), with its own tests.

**The block bench lost its operating point after the new start circuits.** The first CI run at commit 9b5add9
voided hq_block at two corners: the rails' start latches leave the operating point with more than one solution,
and gmin stepping, source stepping and the transient operating point all failed. The block bench now builds its deck
from the filter's testbench, with its 1 Tohm shunt on every node, and all five corners run (`signoff sim
signoff/biquad_hq.toml hq_block`).

**The wake windows were too short at slow_hot and 180 MHz.** The larger capacitors of attempt 2 put the 180 MHz
tuning at slow_hot at vset1 = 2.54 V, where the rail approaches its set point slowly after the comparator trips.
The same CI run voided the wake bench there, because the wake from full discharge had not settled in its 160 ns
window. The window of that wake is now 200 ns, the row's own limit, and it measures 173.6 ns (`signoff sim
signoff/probiq.toml wake --corner slow_hot`). To keep the CPU time near its budget, the 150 MHz tuning now takes
only the 10 and 50 ns gaps, which were the quickest and slowest of the four.

## Wake-up

Every figure here is from the schematic. Most come from two decks run outside sign-off on the corner models: the
whole filter in the project's testbench at the typical 150 MHz set points (vset1 1.8994 V, vset2 1.8602 V),
either woken once and then after 10, 20, 30 and 50 ns off (the gap deck), or woken once and then after 20 ns
off (the short gap deck). The first-wake deck wakes the filter once at the set points that the wake bench
tuned at a corner (for example vset1 1.5789 V and vset2 1.5601 V for 120 MHz at fast_cold). Figures from
`signoff sim` runs name the bench and corner.

**No start pulse after a short off time.** The one-shot's delay node recharged through its 36 kohm resistor
while en was low. In the gap deck of the first design at typical the start pulse lasted 0 ns after 10 and 20 ns
off, 6.1 ns after 30 ns and 17.9 ns after 50 ns, and the wake after 20 ns off took 147 ns. A PMOS on the delay
node now resets it within a nanosecond of en falling, and every wake in the same deck gets the whole pulse.

**Ending the start amplifier near vset did not stop the overshoot.** With only a latched comparator that ends the
start amplifier at vset less 50 mV, the gap deck at typical still overshot by 509 mV on vdd1 and 670 mV on vdd2
from a full discharge. By the time the rail reaches the trip point the start amplifier has pulled the pass gate
far below its final level, and the error amplifier is too slow to bring it back. A Miller capacitor now joins the
rail to the pass gate while the start amplifier runs, so the start current sets the ramp rate whatever the load,
and the approach to vset slows down before the comparator trips.

**The Miller capacitor held the pass gate after a one-shot that ended before the ramp.** With the capacitor
switched by the 30 ns one-shot, the window closed before the rail moved, the free plate rose above vdda with the
rail, and its switch conducted again from that plate. The wake from a full discharge took 239 ns in the gap deck
at typical. The capacitor now follows the start amplifier's own enable, which the comparator ends, and the
one-shot was lengthened to 80 to 125 ns as a time-out.

**A wide start pair did not slow the ramp before the trip point.** With a 30 um pair the rail still rose at
about 27 mV/ns at the trip point at fast_cold, and vdd1 overshot by 70 to 78 mV at typical and 125 to 147 mV at fast_cold
after short off times (gap deck). The pair is 10 um again, so the ramp slows from about 300 mV below vset.

**The Miller capacitor lengthened the dead time.** The start current had to pull the capacitor down together
with the pass gate before the pass device conducted, so the rail only began to rise about 30 ns after en, and
the wake from a full discharge took 118 ns at typical and 136 ns at slow_cold (gap deck). A fast pull-down, ended
by a 1/100 to 1/200 replica of the pass device once it carries a few mA, now brings the gate there, and the rail moves 10 to 20 ns after en.

**The error amplifier kicked vset.** After en rose, vbp of the three-slice error amplifier took about 25 ns to
come up on one 20 uA branch. The folded nodes collapsed to 0 V meanwhile, the input pair went into triode, and
vset1, which the testbench drives through 10 kohm, swung from 1.27 to 2.22 V. After 20 ns off the swing came just
as the rail reached vset, so the comparator tripped late and vdd1 overshot by 39 mV at fast_cold (short gap
deck). The bias branches now scale with the slices, and the same wake overshoots by 4 mV. Capacitors of 1 pF and
4 pF on vset cut the swing but slowed its recovery, which made the wake slower and the overshoot larger, so they
were not kept.

**The start amplifier lost its pull-down at fast_cold.** Its path to the pass gate was an NMOS switch driven
from vdda, which barely conducts with the pass gate near 2.7 V, where the fast PMOS pass devices sit. At the
120 MHz tuning vdd2 overshot by 120 mV and vdd1 by up to 47 mV (`signoff sim signoff/probiq.toml wake --corner
fast_cold`). The switch is now a PMOS. A 20 um PMOS still limited the pull-down at slow_hot, where the gate sits
near 2.0 V, and held the rail 80 to 100 mV under vset until the time-out, so vdd1's is 60 um.

**The gate pull-down came back on as the ramp slowed.** Near vset the pass current of vdd2 at fast_cold fell
under the replica's threshold again, the pull-down restarted and drove vdd2 past vset. A latch that en clears
now lets the pull-down run only once a wake.

**The end of the start kicked the pass gate.** The Miller and start switches opened on the same edge that
turned the start tail off, so the pair's drain collapsed and, through the pair, pulled vset down by 45 mV for a
few ns. The error amplifier then raised the gate by 50 to 70 mV and the rail dropped 40 mV, which cost about
25 ns (117 ns in the first-wake deck at typical). The switches now open one inverter after the tail is off
(98 ns). On vdd2 the 100 um Miller switch still injected enough charge into its small gate node to do
the same, so it is 40 um there (93 ns).

**A wider start pair overshot at fast_cold.** A 20 um pair shortened the slow approach at slow_hot (117 ns
against 126 ns in the first-wake deck at 120 MHz), but at fast_cold and 120 MHz vdd1 overshot by 133 mV, so
the pair stays at 10 um. Source degeneration of the pair and a slow RC start of the error amplifier's tail were
tried as well, and both overshot by more than 100 mV at fast_cold.

**The supply current fell under 5 uA only 274 ns after en** (disabled bench, fast_hot). The pull-up that parks
the Miller capacitor's free plate at vdda recharges it from vdda while the rail discharges, and the 4 um
discharge device took a few hundred ns. The discharge device is now 16 um.

**vdd2 rode on vdd1 (closed by the equal ramps below).** When vdd1 comes up first, the cells lift vdd2 to within about 10 mV of vdd1, so
vdd2 peaks near vdd1's level instead of vset2, which lies 30 to 65 mV lower. The regulator can't sink current,
and vdd2 returns only as the cells draw it down. In the gap deck at slow_cold vdd2 peaked 45 mV above its final
value after 20 ns off, before the start path was reworked. The final wake runs put vdd2's worst overshoot at
35 mV (fast_cold). A sink on vdd2 for the start window was not tried, because its end would step the load.

**vdd1 overshot when vdd2 arrived late (closed by the equal ramps below).** At slow_cold and 180 MHz vdd2 ramps about 0.7 V behind
vdd1. While vdd2 is low the cells load vdd1 heavily, the error amplifier lowers vdd1's pass gate to match, and
when vdd2 comes up the load drops faster than the gate can follow. vdd1 overshoots by 44 mV and decays over
about 60 ns, which sets the slow_cold wake (`signoff sim signoff/probiq.toml wake --corner slow_cold`). A faster
vdd2 ramp (2.2 um start tail) cut it to 32 mV in the first-wake deck but let vdd2 overshoot by 46 mV at
fast_cold and 120 MHz, so the tail stays at 1.8 um.

**The rails dipped below ground as the wake began (closed by the clamp below).** In the plot run of the wake at typical and 150 MHz
(`make plots` at commit e8f07e1, biquad_hq extracted), vdd1 falls to -0.138 V about 7 ns after en rises, vdd2 to
-0.117 V at about 17 ns and the output common mode to -0.054 V, before the start ramps lift them. That is well
short of forward-biasing a junction at 27 C, and the wake still ends in 97.7 ns, but the cause (most likely the
pull-down and the pass gate coupling through the rails' decoupling as en switches) has not been traced, and no
bench bounds it.

The notes below come from the repair of the drawn design's wake. Figures marked "deck" come from whole-filter
decks run outside sign-off on the corner models with the working circuits, the others from the wake bench
(`signoff sim signoff/probiq.toml wake --corner ...`) on the circuits of commit 9ce5d2c with the bias generator
of commit e349ae9.

**Every wake pulled both rails below ground.** With the circuits of 9de4ee0 the wake bench at slow_cold read
vdd1 down to -155.3 mV and vdd2 to -134.4 mV after en (bench of commit b945d3f). The discharge switch let go on
the en edge while the pre-slew dragged the pass gate and the Miller plate down, and the Miller capacitor coupled
about a fifth of that onto the floating rail. The discharge device is now a clamp that holds the rail at vssa
while en is low and on each wake until the pass device conducts. A 16 um clamp still let vdd1 reach -92 mV and
64 um -58 mV at slow_hot and 180 MHz, and 240 um left -26 mV at fast_cold (deck), so it is 480 um on vdd1 and
240 um on vdd2. The lowest rail is now -9.4 to -14.6 mV over the five corners.

**Parking the Miller plate at the pass device's threshold did not work.** A diode-parked plate is pulled back to
vdda by the wide Miller switch's leakage anyway, and after 30 ns off the low plate dragged the gate down, the
rails rose 2 V in 5 ns, the error amplifier's bias collapsed and vset1 fell to 1.72 V, with vdd2 176 mV over its
final value (deck, slow_cold, 120 MHz). The plate stays parked at vdda, and the clamp alone keeps the rail down.

**The filter rang or latched while it woke.** With the circuits of 9de4ee0 the differential output with no input
reached 1322 mV at slow_cold and 180 MHz (968 mV at 150 MHz) and settled within 10 mV only 112 ns after en
(bench of commit b945d3f). vdd2 lagged vdd1 by up to 1.27 V, and the cells' cross-coupled inverters on vdd1 won
over the self-connected ones on vdd2. Starting vdd2 from vdd1 left it behind, because the NMOS start pair does
nothing below about 1 V: vdd2 stayed under 0.3 V until vdd1 reached 1.4 V, and the output rang up to 1.7 V at
slow_hot and 180 MHz (deck). A floor taken from nbias was too weak. The two rails now ramp at the same rate from
their own set points (70 to 84 mV/ns on vdd1 and 76 to 98 mV/ns on vdd2, with vdd2's start tail raised from 1.8
to 5 um), and the differential peak is 1.5 to 3.3 mV over the five corners, always inside the 10 mV band.

**A glitch dropped the vdd2 clamp as the wake began.** boost's rising edge coupled through the replica's
pull-down and cleared the pull-down latch for a moment at fast_cold, and vdd2 reached -48.7 mV (deck). The
latch's clear now comes from release.

**The strong clamp empties the rail faster than the gate and the plate recovered.** With the clamp the rail falls
in about 2 ns when en falls, and after 10 ns off the plate still sat at 0.2 V and the gate at 2.4 V. The next wake
overshot vdd2 by 377 mV and vdd1 by 158 mV (deck, slow_cold, 150 MHz). The plate and gate pull-ups are now 40 and
60 um on vdd1 (20 and 20 um on vdd2), so every wake after a gap starts like one from full discharge. The supply
current with en low now falls under 5 uA 20.3 ns after en falls at fast_hot (217 ns before).

**The vdd1 loop lost its gain and bandwidth at the top of the range.** At slow_hot and 180 MHz (vset1 2.54 V) the
1000 um pass device had 0.46 V across it, close to triode, and the loop's unity gain fell to 4.1 MHz. The pass
device is now 2500 um, with 22 pF of compensation and four amplifier slices, and the loop keeps 65.4 dB and
9.7 MHz there (deck, slow_hot). The edge bench judged regulation by a 20 mV error, which counted 2.75 V at slow_hot
with vdd1 8.9 mV low. It now counts a rail as regulated only while its loop has at least 30 dB at 1 kHz and gain
at 5 MHz. With 30 dB alone it took 2.85 V at slow_hot, where the loop's unity gain is only 0.5 MHz (edge bench).

**The larger pass device weakened the planted compensation fault.** With 2500 um, 15 pF and three slices a tenth of
the capacitor still left 40.1 degrees, and with 22 pF and three slices 42.1 degrees (stability bench at
fast_cold, patched copy). Four slices with 22 pF bring the fault to 33.9 degrees at fast_cold.

**The error amplifier's start kicked vset1.** With four slices the folded nodes collapsed for about 15 ns as the
amplifier started, and vset1, driven through 10 kohm, swung from 1.25 to 1.79 V around 1.62 V at fast_cold. The
start amplifier followed it into a 79 mV overshoot (deck). The tail's gate now follows nbias through 30 kohm, so
the tail comes up after the bias branches.

**The 100 ns wake took three attempts.** The worst wake was 173.6 ns at slow_hot and 180 MHz, where the start
loop crept about 170 mV below its target through a PMOS-only switch until the one-shot timed out.
1. A transmission gate for the start switch, with the clamp, the equal ramps and the wider pass device: 100.02 ns
   at slow_hot and 87.5 ns at slow_cold.
2. A comparator trip 20 to 40 mV below vset (1/8 um tail, 10 um skew): the start amplifier settled up to 75 mV
   above vset at slow_hot and 180 MHz, the trip was never reached and the one-shot timed out, 146.6 ns. A skewed
   pair gave 136.6 ns, a 1/2 um tail 156 to 166 ns and a longer start mirror 170 ns. Dropped.
3. The error amplifier's tail filter above, with start pairs of 20/23 um on vdd1 and 10/11.5 um on vdd2: 91.46 ns
   worst (slow_hot, 180 MHz), 49.8 to 91.5 ns over the five corners. Kept.

**The end of the one-shot kicked both rails.** At fast_cold every wake of the wake bench took 91 to 99 ns,
whatever the off time before it, because the comparator's tail switched off at the end of the one-shot and
kicked vset by its input device, which lifted both rails by about 4 mV just when they had settled. The
comparator now takes vset through a 20 kohm and 0.5 pF filter, and the worst fast_cold wake fell from 98.5 to
69.6 ns (`signoff sim signoff/probiq.toml wake --corner fast_cold`).

**The wake bench missed its CPU budget.** With 170 ns windows and 0.1 ns steps it took 150.2 CPU seconds at
typical (`signoff sim signoff/probiq.toml wake --corner typical`). The first window is now 160 ns and the later
ones 130 ns, with 0.2 ns steps.

## Layout of biquad_hq

**The ntap wells were 0.02 um short of the thick-oxide rule.** The first DRC run (`signoff run
signoff/biquad_hq.toml --only drc,lvs,pex` on the first layout) found 8 NW.e1 errors: inside ThickGateOx the
NWell must enclose an NWell tie by 0.62 um, not the 0.6 um drawn beyond the ntap1 strips. The wells now reach
0.8 um past the strip.

**The C2 node carried about ten times the schematic's wire estimate in the first cut.** Its extraction (`signoff
extract`, capacitance only) put 160 fF on outp, 38 fF of it to outn and 9 fF to the input track beside it. The
tracks of each gm_cell were 1 um apart with the outputs next to the inputs, and the capacitor array stood right of
the cells, so the C2 nodes ran down long signal buses and along a feed line under the array, next to each other.
The outputs now take the outer tracks, 1.5 um apart, the array lies under the cells with the C2 column's buses
running straight up to G3 and G4, and the two C2 nodes take the outer buses of their channel. outp and outn carry
111.5 and 115.1 fF, 20.4 fF between them. The part outside the cells is about 21 fF per side. The rest is drawn
inside G3 and G4 by the transistors' own stripes and gates, which the schematic covers with the kit's pre-layout
device parameters, so the extracted block peaks 0.5 to 1.3 % higher than the schematic at the same set points
(hq_block in `signoff run signoff/biquad_hq.toml -j 2`).

**The whole filter would not simulate the layout from a listed parent.** With probiq among the listed cells, a
bench got probiq's whole schematic, so adding biquad_hq's layout key changed nothing (a scratch copy of the
configuration, ripple bench). signoff/probiq.toml now lists the blocks without probiq, and every deck includes
circuits/probiq.sp after the cells.

**Magic's extraction simulated four to six times slower.** Magic writes every finger as its own transistor, 400 in
all against 48 instances in the schematic. The ripple bench took 64.1 s against 10.5 s at typical and the hq_block
bench about 70 s against 21 s (the scratch copy above, and `signoff sim -D merged= signoff/biquad_hq.toml hq_block`
at commit 3bb3ef5). `make extraction` now merges parallel fingers into multi-finger devices and both
configurations simulate that netlist. It moves the typical peak by 0.32 % and the peaking by 0.05 dB against
the finger-by-finger netlist.

## Error and noise model

**The model counted the drawn cells' feedthrough capacitors twice.** biquad_hq's extraction is flat, so its cells'
feedthrough capacitors (eight cap_cmim of 5.8 um) stand among its capacitors, while the model's cell already holds
them in its Y parameters. The first model read 140.7 MHz against the transistors' 149.85 MHz at typical, with the
set points of the noise bench's tuning (a scratch script on the decks of `signoff sim signoff/probiq.toml noise
--corner typical` at commit 2972de5). The reader now takes one set of the cell's own capacitors out of a flat
section for each of its four cells, and fails if they are not all there.

**The drawn section's transistors carry less capacitance than the schematic's.** With that fixed the model still
read 144.5 MHz and 0.67 dB of ripple against 149.85 MHz and 0.135 dB. Removing the extraction's wiring
capacitors made the transistors 3.6 % faster than the schematic section, and the model with the schematic section
agreed with the transistors within 0.24 %. The cause is the extraction's pre_layout=0: the kit then drops its own
estimate of overlap and fringe capacitance (lov and cfrw in the thick-oxide parameter file), because the extracted
wiring stands in for it. One sg13_hv_nmos of 22 um, 0.45 um and four fingers at 0.95 V has 39.5 fF of gate and
10.9 fF of drain capacitance as a schematic device and 36.2 and 9.1 fF with pre_layout=0 (a deck at typical). The
model now simulates the drawn section's cell with pre_layout=0 on every transistor (c_in 156 fF and c_out 624 fF
against 193 and 749 fF), and it fails if an extracted transistor lacks it. The typical edge error is then 0.29 %,
and 0.27 to 0.33 % at the five corners (`signoff sim signoff/probiq.toml model` at each corner, commit 66511e0).

The entries below come from the long records on the model (`make records`, doc/model_records.md), and every
figure in them is the model's unless it says otherwise.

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

**The model's edge sat a steady 0.3 % high.** It took each cell's conductances at 1 MHz only, while Re(y22) of
the schematic cell rises from 0.72 to 3.93 uS at 150 MHz at typical (17.34 to 20.76 uS at fast_hot). The model
now takes the real parts of all four Y parameters over the band from the same AC runs, and the DC gain still uses
the 1 MHz value. The edge error went from 0.293 to 0.112 % at typical, 0.334 to 0.123 % at fast_hot and 0.278 to
0.111 % at slow_hot (`signoff sim signoff/probiq.toml model`, schematic with biquad_hq extracted, with the
model of commit 1377ef0). The y22 rise accounts for 0.17 of the 0.18 % gained at typical. The mismatch record
of `make records` still draws cells whose conductances hold over frequency, and it has not been run again.

**A trim that ended on its bound said nothing.** In the planted damping-input fault the transistor trim stopped at
vset2 = vset1 at every tuning (1.9000, 1.9500 and 1.9251 V at typical, with 5.2 dB of ripple), and no log line or
figure said so. A trim that ends on either bound of its search now says so in its log line, and the model bench
prints trim_at_bound, which the project's row model_trim_bound holds at 0. The fault's run at typical gives
trim_at_bound 1 and model_edge 13.74 % (a patched copy of biquad_lq through `signoff sim`), and the fault is
judged on model_edge alone.

## Power-up with en tied high

Figures here are schematic with biquad_hq extracted unless a line says otherwise. The detector-alone decks hold
supply_monitor with the gate load that its enable drives in probiq, the supply behind 1 ohm and en tied to it
through 50 ohm.

**A first power-on reset waited for the reference that it enabled (closed).** It held an internal enable low
until vdda passed a divider trip of 2.35 to 2.58 V and the reference ran, and drove the one-shot and both
regulators. A whole run of it (`.ci/run` on a fresh clone, not landed) could not solve the whole filter's enabled
operating point in the edge, stability, ripple and gain decks at typical, because the detector's hysteresis and
the reference's start kick made a loop with two stable states. The detector now reads the supply alone and takes
nothing from bias_gen.

**The enabled filter's cold op does not converge with a detector in front of it.** Gmin and source stepping both
failed at typical, 3.0 and 3.3 V, even with the detector's hysteresis removed, while the same netlist with en wired
straight to the internal enable converged. Source stepping scales every supply together, so the detector switches
the bias and both rails on in one step and Newton loses the filter there. Every bench now solves its first op on
probiq_seed, the same netlist with a buffer of en in the detector's place, and starts the real op from it. From
3.0 to 3.6 V the detector has one state, supply good, so both have the same operating point. The operating bench
shows it block by block: the detector released alone from its low-supply state, bias_gen alone solved from its
zero-current state, and the whole filter with both rails' start latches set each way. Seeding the first op from the
end of a 250 ns wake worked too, at about 25 CPU s a bench, and was dropped for the seed. In the first whole run
with the detector the ops of the edge and stability benches still failed in source stepping, in the broken-loop
decks of the top-of-range scan and in trim grids far from the saved operating point. Those AC decks now hold the
seed's buffer in the detector's place too, while every transient keeps the detector.

**An op solved from a wrong state did not converge either.** The operating bench first solved ops with .nodeset
lines that put the detector low or the reference at zero current, and ngspice failed on them at typical. Each state
is now held by .ic at the start of a transient record and released, and the record's end is compared.

**Hysteresis by shorting part of the divider oscillated.** When the switch closed, the detector's diode node (about
0.2 pF, fed by about 150 nA) shared its charge with the tap (about 0.7 pF), which raised the mirrored current, so
good fell again, with 15 to 17 crossings at each trip over several us. The hysteresis is now an extra leg of the
comparator's load, switched off by good on its source side.

**A sweep of 2 ms a way read the thresholds 15 to 20 mV off.** Near a trip the comparator's output moves on tens of
nA, so the lag grows as the square root of the sweep rate. The threshold bench sweeps 100 ms a way, about 2 mV.

**The threshold bench stopped on a too-small timestep at the enable's edge** with nothing on its 1 ohm supply node,
and once with 10 pF, in one mismatch sample. It puts 100 pF there, far less than the pass devices' own n-wells.

**A 0.3 pF capacitor from vdda to the tap, to speed up a fast ramp, made enable rise at 1.12 V** and twice on a
10 us ramp at slow_cold. It was removed.

**The detector is not right while the supply moves (open).** Statically it meets every row: 2.555 to 2.744 V rising
and 2.321 to 2.566 V falling over the five corners, 2.727 to 2.756 V rising over ten samples at slow_cold, 0.19 to
0.33 uA (supply_trip bench). On a ramp from 0 V, though, its comparator's output node starts at vssa while the
mirror's gate follows vdda through the large gates of the long mirror devices, so good rises early: at 2.15, 1.85,
1.29 and 1.03 V on 20 ns, 100 ns, 1 us and 5 us ramps at slow_cold (the detector-alone decks). On the slow ramps it
then falls again as the mirror wakes, and its divider (about 10 Mohm of rppd, with about 95 aF/um of its own
capacitance, nearly 2 pF) takes microseconds to rise again. Three further attempts did not close it:
- coupling capacitors that start the comparator in its low-supply state (600 fF on the mirror's gate, capacitors
  from the output node to vdda and from good to vssa) still gave enable at 2.25 V on a 20 ns ramp and 1.65 V on a
  100 ns ramp at slow_cold;
- a second copy of the comparator at twenty times the current, run only while good is low and for about 15 us after,
  was fast on 20 and 100 ns ramps (high 45 to 68 ns after the supply reached 95 % at the slow corners) but rose
  late or twice on 1 and 5 us ramps, and ngspice stopped on a too-small timestep at its hand-over in the threshold
  sweep;
- a comparator in moderate inversion with smaller devices was fast but spread its rising threshold from 2.413 to
  2.892 V over the corners.
The sizing that holds the thresholds (sub-microampere currents, zero-temperature-coefficient densities) and the
speed that a 20 ns ramp needs within the locked start-up row pull against each other in one comparator. The
power-up rows that depend on it are pending with their figures.

**The regulators wound up in dropout.** With the set points held and the start running while the supply could not
carry vset1, the error amplifier drove each pass gate to its floor and the rail then followed the rising supply.
A floor on each pass gate after the start (a 1/125 copy of vdd1's pass device, 1/100 of vdd2's, against a
reference from nbias, its excess mirrored onto the gate) took the 5 us ramp at slow_hot from about +100 to +12 mV
and the 1 us ramp to +41 and +43 mV (exploration decks with a behavioural detector that trips at 2.3 V).
- Its first reference mirrors were 64u/2u and 24u/2u, and their 0.5 pF of gate on nbias slowed the bias start: the
  typical 100 ns power-up rose from +72 to +91 mV. They are 0.5 um long now.
- With the floor off in regulation its summing node had no DC path, and the whole filter's op failed at fast_cold
  (vset1 1.757 V). 100 kohm of rppd to vssa gives it one.
- A floor referenced to a replica inverter on the rail followed the load within 4 % over the corners, but gave a
  second operating point (vdd1 at 1.753 V, the floor holding the pass device against the fully sinking amplifier at
  typical) and was dropped.
- A fixed floor does not help a dip that stays above the detector's falling trip: the load at 180 MHz runs from
  9.5 mA (fast_cold) to 27.4 mA (slow_hot, top of the range), and the floor would have to sit within 1.05 to 1.2
  times the load actually carried to keep the return of a 20 ns edge under 50 mV (k 1.10 gave +20 and +17 mV, k 1.28
  gave +49 and +51 mV at typical).

**A switched catch of the overshoot on a dip's return made it worse.** A small comparator that, after the start,
pulled each pass gate up hard once its rail passed vset by 16 to 23 mV cut the peaks of the dips above the falling
trip at slow_hot from +112 and +137 mV to +35 and +49 mV, but the rails then fell 190 mV to 1.1 V below their final
values and some never settled (brownout bench at slow_hot and typical, on patched copies). Once the pass device is
cut the rail falls at 35 to 55 mV/ns while the error amplifier returns the 29 pF gate at about 11 mV/ns, so any
lift past the operating point becomes a deep undershoot. The comparator itself, on tens of uA, fired about 3 ns
late on a rail rising at 25 mV/ns, and a capacitor on its tail held it tripped for tens of ns. It was not kept.
With the fixed floor, the dips above the falling trip, the dips just below it (which the detector does not see)
and the return from 0.5 V (which it does not see either, so the rails follow the supply down and back) overshoot
by up to +64.5 mV at typical and +144.9 mV at slow_hot (brownout bench, schematic with biquad_hq extracted). These
are the three recorded attempts on the brown-out peak: a fixed floor, a floor near the load (k 1.10, which holds
the rails 15 mV low in regulation and can't follow the load over the corners) and the switched catch. A floor
that follows the load carried before the dip, frozen while the rail is out of regulation, is the next step.

**Bench lessons.**
- The tracking set points first followed vdda behind the 1 ohm source, where the start's 20 mA moved them by 0.6 %,
  about 4 % of edge, so the record could never settle. They follow the source node now.
- The brown-out records at a 1 ns maximum step gave vdd2 +644 mV on the return from 0.5 V after 1 us, against +1.9 mV
  at 0.2 ns, so every brown-out record keeps the 0.2 ns step. The 1 and 5 us power-up ramps at 1 and 2 ns gave the
  same peaks as at 0.2 ns to 0.2 mV and 0.1 mA.
