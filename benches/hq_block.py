"""biquad_hq alone on its own regulators: HD3 of the block as given, and its peak against the schematic's."""

from pathlib import Path

import numpy as np

from probiq import filter, measure, ngspice, testbench, tuning

ROOT = Path(__file__).resolve().parent.parent
SUPPORT = [ROOT / "circuits" / f"{name}.sp" for name in ("rail_pair", "rail_regulator", "error_amp", "bias_gen", "vcm_ref")]

# biquad_hq in place of probiq, with the rails, bias and common-mode reference wired as probiq wires them
BLOCK = ["XBIAS vdda 0 en nbias start late bias_gen",
         "XRAILS vdda 0 en start vset1 vset2 vdd1 vdd2 vdd1 vdd2 nbias late ready rail_pair",
         "XVCM vdd1 0 vcm vcm_ref",
         "XDUT inp inn outp outn vdd1 vdd2 0 biquad_hq"]

VSET1 = 1.9             # near a 150 MHz edge at typical
QUALITY = 2.18
REFERENCE = 1e6         # peaking is taken above the gain here
TRIM_TOLERANCE = 0.002  # of the ideal peaking
TRIM_STEPS = 12
TRIM_STARTS = (0.03, 0.06)  # below vset1

TONE = 10e6
PEAK = 0.1              # 200 mVpp differential
CYCLES = 3
STOP = 500e-9
STEP = 50e-12


def netlist(vset1, vset2, signal):
    """biquad_hq on its own rails, driven from the 100 ohm source into the sampler."""
    return testbench.netlist(vset1, vset2, signal=signal, dut=BLOCK)


class Block:
    """AC runs of one netlist of biquad_hq, one ngspice run for a list of vset2."""

    def __init__(self, session, name):
        self.session, self.name, self.runs = session, name, 0

    def peaks(self, vset1, vset2_values):
        """(peak frequency, peaking above REFERENCE) at each vset2."""
        self.runs += 1
        name = f"{self.name}_ac{self.runs}"
        control = []
        for number, vset2 in enumerate(vset2_values):
            control += [f"alter VSET2 dc = {vset2:.6g}", "ac dec 200 1meg 1g",
                        "let transfer = (v(outp) - v(outn)) / (v(sp) - v(sn))",
                        f"wrdata {name}_{number}.txt real(transfer) imag(transfer)", "destroy all"]
        self.session.run(name, netlist(vset1, vset2_values[0], "ac"), "\n".join(control))
        found = []
        for number in range(len(vset2_values)):
            table = measure.read_table(self.session.path(f"{name}_{number}.txt"), ["frequency", "real(transfer)", "imag(transfer)"])
            gain = 20 * np.log10(abs(table["real(transfer)"] + 1j * table["imag(transfer)"]))
            found.append((measure.peak(table["frequency"], gain)[0], measure.peaking_db(table["frequency"], gain, REFERENCE)))
        return found

    def trim(self, vset1, target):
        """vset2 that gives the target peaking, by secant steps."""
        seen = {}

        def peaking(vset2):
            seen[vset2] = self.peaks(vset1, [vset2])[0]
            return seen[vset2][1]

        first, second = (vset1 - offset for offset in TRIM_STARTS)
        low = max(filter.VSET2_LOW, vset1 - filter.TRIM_SPAN)
        vset2, _ = tuning.secant_search(peaking, target, low, vset1, first, second, TRIM_TOLERANCE, TRIM_STEPS)
        return vset2, seen[vset2]


def main():
    given = ngspice.Session(above=SUPPORT)
    # gm_cell comes with the schematic of biquad_hq, because the extracted one is flat
    reference = ngspice.Session(netlist=ROOT / "circuits/biquad_hq.sp", above=[ROOT / "circuits/gm_cell.sp", *SUPPORT])
    target = measure.lowpass_peaking_db(QUALITY)

    vset2, (schematic_hz, schematic_db) = Block(reference, "schematic").trim(VSET1, target)
    (block_hz, block_db), = Block(given, "block").peaks(VSET1, [vset2])

    control = [f"tran {STEP:.4g} {STOP:.6g} 0 {STEP:.4g}", "wrdata hd3.txt v(outp) v(outn)"]
    given.run("hd3", netlist(VSET1, vset2, [(TONE, PEAK)]), "\n".join(control))
    table = measure.read_table(given.path("hd3.txt"), ["time", "v(outp)", "v(outn)"])
    output = table["v(outp)"] - table["v(outn)"]

    print(f"vset1_v = {VSET1:.4f}")
    print(f"vset2_v = {vset2:.4f}")
    print(f"hd3_dbc = {measure.harmonic_dbc(table['time'], output, TONE, 3, CYCLES):.2f}")
    print(f"hd2_dbc = {measure.harmonic_dbc(table['time'], output, TONE, 2, CYCLES):.2f}")
    print(f"schematic_peak_mhz = {schematic_hz / 1e6:.3f}")
    print(f"schematic_peaking_db = {schematic_db:.3f}")
    print(f"peak_mhz = {block_hz / 1e6:.3f}")
    print(f"peaking_db = {block_db:.3f}")
    print(f"peak_shift_pct = {100 * (block_hz / schematic_hz - 1):.3f}")
    print(f"peaking_shift_db = {block_db - schematic_db:.3f}")
    print(f"cpu_s = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
