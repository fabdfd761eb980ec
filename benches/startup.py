"""Start-up of bias_gen behind the supply detector, from en and from supply ramps, timed on a copy of its nbias mirror."""

from probiq import measure, ngspice

EN_AT = 10e-9
EDGE = 1e-9
RAMPS = (20e-9, 100e-9, 1e-6)
RECORD = 300e-9
STEP = 0.05e-9
FINAL_WINDOW = 20e-9
BAND = 0.05
COPY_DRAIN = 1.5

# consumers' mirror gates, nbias wire, start's gates and wire
LOAD = """VCOPY copy_drain 0 {copy_drain}
XCOPY copy_drain nbias 0 0 sg13_hv_nmos w=4u l=2u
CGATES nbias 0 200f
XWIRE nbias 0 cparasitic c=60f
CSTART start 0 100f
CLATE late 0 20f"""


def run(session, name, sources, begin):
    """Copy current against time from a transient with these sources, and its settling from begin."""
    body = "\n".join([
        ".option method=gear reltol=1e-4",
        sources,
        "XMON vdda 0 en enable supply_monitor",
        "XDUT vdda 0 enable nbias start late bias_gen",
        LOAD.format(copy_drain=COPY_DRAIN),
    ])
    stop = begin + RECORD
    control = "\n".join([
        "save i(vcopy)",
        f"tran {STEP:g} {stop:g}",
        "let copy = -i(vcopy)",
        f"wrdata {name}.txt copy",
    ])
    session.run(name, body, control)
    table = measure.read_table(session.path(f"{name}.txt"), ["time", "copy"])
    time, current = table["time"], table["copy"]
    final = measure.mean_over(time, current, stop - FINAL_WINDOW, stop)
    if not final > 0:
        raise measure.MeasureError(f"{name}: the copy current ends at {final:.3g} A, so the reference never started")
    return final, measure.settling_time(time, current, final, BAND * final, begin)


def main():
    session = ngspice.Session()

    # en rising with vdda up
    en_sources = "\n".join([
        "VDDA vdda 0 {vdd}",
        f"VEN en_drive 0 PWL(0 0 {EN_AT:g} 0 {EN_AT + EDGE:g} {{vdd}})",
        "REN en_drive en 50",
    ])
    current, en_time = run(session, "startup_en", en_sources, EN_AT)

    # vdda ramps with en tied high, timed from 95 % of the supply
    times = [en_time]
    for ramp in RAMPS:
        supply_sources = "\n".join([
            f"VDDA vdda 0 PWL(0 0 {ramp:g} {{vdd}})",
            "REN vdda en 50",
        ])
        tag = f"{ramp * 1e9:.0f}"
        _, supply_time = run(session, f"startup_supply{tag}", supply_sources, 0.95 * ramp)
        print(f"bias_start_supply{tag}_ns = {supply_time * 1e9:.2f}")
        times.append(supply_time)

    print(f"bias_start_ns = {measure.worst(times, 'max') * 1e9:.2f}")
    print(f"bias_start_en_ns = {en_time * 1e9:.2f}")
    print(f"bias_current_ua = {current * 1e6:.3f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
