"""Thresholds, supply current and en delay of supply_monitor alone, driving the en gates of the bias and both rails."""

from pathlib import Path

from probiq import measure, netlist, ngspice

SOURCE_OHMS = 1
# The pass devices' n-wells alone put far more than this on vdda. With none, the supply node behind 1 ohm was too
# stiff for the timestep control as good fell.
SUPPLY_FARADS = 10e-12
EN_OHMS = 50
WIRE_FARADS = 100e-15

# supply sweep, up and back down
# Near a threshold the comparator's output moves on tens of nA, so a sweep lags it by about the square root of
# its slope: 15 mV at 2 ms a way, about 2 mV at 100 ms.
RAMP = 100e-3
HOLD = 1e-3
POINTS = 4000
# Below 1 V the detector's devices are all under threshold at the cold corners, so its output is left to leakage
# (under 0.3 V) and is not read against half the supply. enable_low_max_v shows that it stays low there.
FLOOR = 1.0
# the sweep moves under 1 mV a point, so 50 mV keeps the falling edge itself out of enable_low_max_v
LOW_MARGIN = 0.05

# supply current after a ramp from 0 V
CURRENT_RAMP = 10e-6
CURRENT_STOP = 200e-6
CURRENT_WINDOW = 40e-6
CURRENT_DRIFT = 0.02

# en edges at the corner's supply
EN_EDGE = 1e-9
EN_RISE = 20e-9
EN_FALL = 60e-9
EN_STOP = 100e-9
EN_STEP = 0.01e-9

# blocks whose en gates enable drives in probiq
LOAD_CELLS = ("bias_gen", "rail_pair", "rail_regulator", "error_amp")
CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"


def gate_load(session):
    """(model, length) to total width of every MOS gate on probiq's enable, from the netlists."""
    text = "\n".join([session.circuits(), *((CIRCUITS / f"{cell}.sp").read_text() for cell in LOAD_CELLS)])
    return netlist.gate_load(text, "probiq", "enable")


def load_lines(session):
    """The en gates as one device a model and length, with drain, source and bulk on their own rail."""
    lines = []
    for number, ((model, length), width) in enumerate(sorted(gate_load(session).items()), start=1):
        rail = "vdda" if model.endswith("pmos") else "0"
        lines.append(f"XLOAD{number} {rail} enable {rail} {rail} {model} w={width * 1e6:.4g}u l={length * 1e6:.4g}u")
    lines.append(f"XWIRE enable 0 cparasitic c={WIRE_FARADS * 1e15:g}f")
    return "\n".join(lines)


def deck(session, supply, en):
    return "\n".join([
        ".option method=gear reltol=1e-4",
        f"VDDA source 0 {supply}",
        f"RDDA source vdda {SOURCE_OHMS}",
        f"CDDA vdda 0 {SUPPLY_FARADS:g}",
        f"VEN en_drive 0 {en}",
        f"REN en_drive en {EN_OHMS}",
        "XMON vdda 0 en enable supply_monitor",
        load_lines(session),
    ])


def thresholds(session, vdd):
    """Rising and falling supply thresholds in volts, from one slow sweep up to vdd and back with en high.

    The third value is the highest enable voltage anywhere in the sweep more than LOW_MARGIN below the falling
    threshold.
    """
    top = RAMP + HOLD
    supply = f"PWL(0 0 {RAMP:g} {vdd:g} {top:g} {vdd:g} {top + RAMP:g} 0)"
    # en follows the supply, as when it is tied high on the board
    body = deck(session, supply, f"PWL(0 0 {RAMP:g} {vdd:g} {top:g} {vdd:g} {top + RAMP:g} 0)")
    control = "\n".join([
        "save v(vdda) v(enable)",
        f"tran {RAMP / POINTS:g} {top + RAMP:g} 0 {RAMP / POINTS:g}",
        "wrdata supply_trip.txt v(vdda) v(enable)",
    ])
    session.run("supply_trip", body, control)
    table = measure.read_table(session.path("supply_trip.txt"), ["time", "v(vdda)", "v(enable)"])
    rising, falling = measure.hysteresis_trips(table["v(vdda)"], table["v(enable)"], FLOOR)
    low = table["v(enable)"][table["v(vdda)"] < falling - LOW_MARGIN]
    return rising, falling, float(low.max())


def supply_current(session, vdd, en_high=False):
    """Supply current in amperes at vdd, averaged once the detector has settled after a ramp from 0 V."""
    name = "monitor_current_en" if en_high else "monitor_current"
    supply = f"PWL(0 0 {CURRENT_RAMP:g} {vdd:g})"
    body = deck(session, supply, supply if en_high else "0")
    control = "\n".join([
        "save i(vdda)",
        f"tran {CURRENT_RAMP / 100:g} {CURRENT_STOP:g} 0 {CURRENT_STOP / 1000:g}",
        "let supply_current = -i(vdda)",
        f"wrdata {name}.txt supply_current",
    ])
    session.run(name, body, control)
    table = measure.read_table(session.path(f"{name}.txt"), ["time", "supply_current"])
    time, current = table["time"], table["supply_current"]
    middle = CURRENT_STOP - CURRENT_WINDOW / 2
    early = measure.mean_over(time, current, CURRENT_STOP - CURRENT_WINDOW, middle)
    late = measure.mean_over(time, current, middle, CURRENT_STOP)
    if not late > 0:
        raise measure.MeasureError(f"{name}: supply current {late:.3g} A is not positive")
    if abs(late - early) > CURRENT_DRIFT * late:
        raise measure.MeasureError(f"{name}: supply current still moves, {early:.4g} A then {late:.4g} A")
    return measure.mean_over(time, current, CURRENT_STOP - CURRENT_WINDOW, CURRENT_STOP)


def delays(session, vdd):
    """Delays in seconds from en to enable, rising and falling, each between the two crossings of half the supply."""
    en = f"PWL(0 0 {EN_RISE:g} 0 {EN_RISE + EN_EDGE:g} {vdd:g} {EN_FALL:g} {vdd:g} {EN_FALL + EN_EDGE:g} 0)"
    body = deck(session, f"{vdd:g}", en)
    control = "\n".join([
        "save v(en) v(enable)",
        f"tran {EN_STEP:g} {EN_STOP:g} 0 {EN_STEP:g}",
        "wrdata monitor_delay.txt v(en) v(enable)",
    ])
    session.run("monitor_delay", body, control)
    table = measure.read_table(session.path("monitor_delay.txt"), ["time", "v(en)", "v(enable)"])
    time, half = table["time"], vdd / 2
    found = []
    for start, rising in ((EN_RISE, True), (EN_FALL, False)):
        edge = measure.crossing_time(time, table["v(en)"], half, start, rising)
        found.append(measure.crossing_time(time, table["v(enable)"], half, edge, rising) - edge)
    return tuple(found)


def main():
    session = ngspice.Session()
    vdd = float(ngspice.required("SIGNOFF_VDD"))
    rising, falling, low = thresholds(session, vdd)
    rise_delay, fall_delay = delays(session, vdd)
    load = gate_load(session)
    print(f"trip_rise_v = {rising:.4f}")
    print(f"trip_fall_v = {falling:.4f}")
    print(f"hysteresis_mv = {(rising - falling) * 1e3:.1f}")
    print(f"enable_low_max_v = {low:.3f}")
    print(f"monitor_ua = {supply_current(session, vdd) * 1e6:.4f}")
    print(f"monitor_en_ua = {supply_current(session, vdd, en_high=True) * 1e6:.4f}")
    print(f"enable_rise_ns = {rise_delay * 1e9:.3f}")
    print(f"enable_fall_ns = {fall_delay * 1e9:.3f}")
    print(f"enable_gate_um2 = {sum(length * width for (_, length), width in load.items()) * 1e12:.2f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
