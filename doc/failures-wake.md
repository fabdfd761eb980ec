# Design failures of the wake-up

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

**vdd2 rides on vdd1 (open).** When vdd1 comes up first, the cells lift vdd2 to within about 10 mV of vdd1, so
vdd2 peaks near vdd1's level instead of vset2, which lies 30 to 65 mV lower. The regulator can't sink current,
and vdd2 returns only as the cells draw it down. In the gap deck at slow_cold vdd2 peaked 45 mV above its final
value after 20 ns off, before the start path was reworked. The final wake runs put vdd2's worst overshoot at
35 mV (fast_cold). A sink on vdd2 for the start window was not tried, because its end would step the load.

**vdd1 overshoots when vdd2 arrives late (open).** At slow_cold and 180 MHz vdd2 ramps about 0.7 V behind
vdd1. While vdd2 is low the cells load vdd1 heavily, the error amplifier lowers vdd1's pass gate to match, and
when vdd2 comes up the load drops faster than the gate can follow. vdd1 overshoots by 44 mV and decays over
about 60 ns, which sets the slow_cold wake (`signoff sim signoff/probiq.toml wake --corner slow_cold`). A faster
vdd2 ramp (2.2 um start tail) cut it to 32 mV in the first-wake deck but let vdd2 overshoot by 46 mV at
fast_cold and 120 MHz, so the tail stays at 1.8 um.

**The end of the one-shot kicked both rails.** At fast_cold every wake of the wake bench took 91 to 99 ns,
whatever the off time before it, because the comparator's tail switched off at the end of the one-shot and
kicked vset by its input device, which lifted both rails by about 4 mV just when they had settled. The
comparator now takes vset through a 20 kohm and 0.5 pF filter, and the worst fast_cold wake fell from 98.5 to
69.6 ns (`signoff sim signoff/probiq.toml wake --corner fast_cold`).

**The wake bench missed its CPU budget.** With 170 ns windows and 0.1 ns steps it took 150.2 CPU seconds at
typical (`signoff sim signoff/probiq.toml wake --corner typical`). The first window is now 160 ns and the later
ones 130 ns, with 0.2 ns steps.
