from hemcurve import simulate

VREF_POINTS = (("dc", "10"), ("10k", "10k"), ("100k", "100k"))


def main():
    corner = simulate.Corner()
    circuit = simulate.CODE_ZERO + "\n" + simulate.DUT
    nodesets, vbg_settled = simulate.settled(corner, "psrr_settle", circuit)

    control = ["ac dec 10 1 10meg", "wrdata psrr.data vdb(vbg) vdb(vref)",
               "meas ac gain_dc find vdb(vbg) at=10",
               "meas ac gain_1k find vdb(vbg) at=1k", "meas ac gain_100k find vdb(vbg) at=100k"]
    control += [f"meas ac vref_gain_{name} find vdb(vref) at={frequency}" for name, frequency in VREF_POINTS]
    log = simulate.small_signal(corner, "psrr_ac", "hemcurve supply rejection", circuit, nodesets,
                                {"ac_on_vdda": True, "control": control})
    found = simulate.values(log, ["vbg_op", "gain_dc", "gain_1k", "gain_100k",
                                  *(f"vref_gain_{name}" for name, _ in VREF_POINTS)])
    simulate.check_operating_point(found["vbg_op"], vbg_settled)

    print(f"vbg_op_v = {found['vbg_op']:.6f}")
    print(f"psrr_dc_db = {-found['gain_dc']:.3f}")
    print(f"psrr_1k_db = {-found['gain_1k']:.3f}")
    print(f"psrr_100k_db = {-found['gain_100k']:.3f}")
    for name, _ in VREF_POINTS:
        print(f"vref_psrr_{name}_db = {-found[f'vref_gain_{name}']:.3f}")


if __name__ == "__main__":
    simulate.command("psrr", main)
