"""Bandgap loop gain, Tian double injection at the amplifier output"""

import sys

from . import loopgain

VBG_RANGE = (0.9, 1.2)
PROBE = ("vbg", "eaout")  # forward and return nodes of the probe


def circuit(supply):
    return "\n".join([
        "* supply, 100 nF of board decoupling behind 1 Ohm",
        f"vdd vddio_src 0 {supply}",
        "rdd vddio_src vddio 1",
        "cdd vddio 0 100n",
        "* bias, with the comparator and level-shifter taps loaded as in the monitor",
        "xbias vddio 0 ib_ea ib_cmp ib_io ib_lvl ready ikat_bias",
        "xloadcmp ib_cmp ib_cmp vddio vddio sg13_hv_pmos w=2u l=8u",
        "xloadlvl ib_lvl ib_lvl vddio vddio sg13_hv_pmos w=2u l=8u",
        "xloadready 0 ready 0 0 sg13_hv_nmos w=1u l=0.45u",
        "* amplifier and core, probe between the amplifier output and vbg",
        "xea vddio 0 va vb eaout ib_ea ikat_ea",
        "xcore vddio 0 vbg va vb vref ikat_bgcore",
        "* comparator input gate on vref",
        "xloadref vddio vref vddio vddio sg13_hv_pmos w=4u l=2u",
    ])


def measurement(setting):
    # settle from zero, since Newton alone fails cold and at 125 C at the slow corner
    plot = loopgain.settle(setting, circuit, "loop", PROBE)
    loopgain.steady(plot, ("vbg", "vref", "ib_ea"))
    state = loopgain.final_state(plot)
    settled = state["vbg"]

    # start the operating point of both AC runs from the settled state
    values, frequency, loop = loopgain.tian(setting, circuit, state, "loop", ("vbg", "va", "vb", "vref"),
                                            PROBE, start=0.1)
    vbg = values["vbg"]
    print(f"loop: operating point vbg = {vbg:.6f} V, va - vb = {1e6 * (values['va'] - values['vb']):.3f} uV, "
          f"settled vbg = {settled:.6f} V", flush=True)
    if not VBG_RANGE[0] <= vbg <= VBG_RANGE[1]:
        raise loopgain.LoopError(f"vbg is {vbg:.4f} V at the operating point, outside {VBG_RANGE[0]} to {VBG_RANGE[1]} V")

    figures = loopgain.margin(frequency, loop)
    return {"op_vbg_v": vbg, "op_va_minus_vb_mv": 1e3 * (values["va"] - values["vb"]),
            "phase_margin_deg": figures["phase_margin_deg"], "unity_mhz": figures["unity_hz"] / 1e6,
            "gain_db": figures["dc_gain_db"]}


if __name__ == "__main__":
    sys.exit(loopgain.command("loop", measurement))
