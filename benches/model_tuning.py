"""The model tuned to 120, 150 and 180 MHz: edge, ripple, DC gain, group delay and the response."""

from benches.model import kelvin
from model import records
from model.trim import ModelFilter
from probiq import ngspice, tuning

EDGES = (120e6, 150e6, 180e6)


def main():
    bench = ModelFilter(ngspice.Session(), kelvin())
    tunings = []
    for target in EDGES:
        label = f"{target / 1e6:.0f}"
        try:
            tuned = bench.tune(target)
        except tuning.TuningError as error:
            tunings.append({"target_hz": target, "failed": str(error)})
            continue
        predicted = bench.prediction(tuned)
        delay = predicted.group_delay()
        tunings.append({"target_hz": target, "vset1": tuned.vset1, "vdd2": tuned.vdd2, "edge_hz": tuned.edge,
                        "ripple_db": tuned.ripple, "dc_gain_db": predicted.dc_gain_db,
                        "group_delay_s": float(delay[0]), "group_delay_peak_s": records.peak_delay(predicted),
                        "frequency": predicted.frequency.tolist(), "gain_db": predicted.gain_db.tolist()})
        print(f"edge_{label}_mhz = {tuned.edge / 1e6:.3f}")
        print(f"ripple_{label}_db = {tuned.ripple:.4f}")

    records.save("model_tuning", {"drawn_sections": sorted(bench.drawn), "tunings": tunings})
    print(f"failed_tunings = {sum('failed' in entry for entry in tunings)}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
