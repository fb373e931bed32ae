import numpy as np

from hemcurve import measure, simulate

# the five blocks as in the top level, with a series source between each loop's gain node and its follower gate
BLOCKS = """xcore vdda 0 pbias pcasc pbias_c pcasc_c base2 emit2 c1a fgate g13 igate hemcurve_core
xstack vdda 0 pbias pcasc pbias_c pcasc_c base2 vptat hemcurve_stack
xoutput vdda 0 pbias pcasc base2 ptap vptat vbg kick hemcurve_output
xstartup vdda 0 pbias pbias_c base2 kick hemcurve_startup
xtrim vdda 0 vdd_logic trim0 trim1 trim2 trim3 trim4 sel0 sel1 pbias pcasc emit2 ptap vptat vbg test hemcurve_trim
vbreak fgate c1a dc 0 ac 1
vbreakic igate g13 dc 0 ac 1
cload vbg 0 0.1p
rtester test 0 1g
ctester test 0 30p"""


def main():
    corner = simulate.Corner()
    circuit = simulate.CODE_ZERO + "\n" + BLOCKS
    nodesets, vbg_settled = simulate.settled(corner, "loop_settle", circuit)

    # one loop driven at a time
    analysis = {"control": ["alter @vbreakic[acmag] = 0", "ac dec 40 1 1g", "let clamp_gain = -v(c1a) / v(fgate)",
                            "wrdata clamp_gain.data clamp_gain", "alter @vbreak[acmag] = 0", "alter @vbreakic[acmag] = 1",
                            "ac dec 40 1 1g", "let ictat_gain = -v(g13) / v(igate)", "wrdata ictat_gain.data ictat_gain"]}
    log = simulate.small_signal(corner, "loop_ac", "hemcurve clamp and ictat loops, broken at their follower gates",
                                        circuit, nodesets, analysis)
    vbg_op = simulate.values(log, ["vbg_op"])["vbg_op"]
    simulate.check_operating_point(vbg_op, vbg_settled)
    print(f"vbg_op_v = {vbg_op:.6f}")

    for name, prefix in (("clamp", ""), ("ictat", "ictat_")):
        table = np.loadtxt(corner.folder / f"{name}_gain.data")
        if table.ndim != 2 or table.shape[1] != 3:
            raise simulate.SimulationError(f"{name}_gain.data is not one complex vector")
        margin, crossing, dc_gain = measure.phase_margin(table[:, 0], table[:, 1] + 1j * table[:, 2])
        print(f"{prefix}pm_deg = {margin:.2f}")
        print(f"{prefix}unity_khz = {crossing / 1e3:.3f}")
        print(f"{prefix}loop_dc_db = {dc_gain:.2f}")

if __name__ == "__main__":
    simulate.command("loop", main)
