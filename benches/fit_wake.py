"""The model's fit of the wake: sixteen lanes on one bias_gen a die, and how long the LA output,
the driver current and the bias lines take to settle."""

import numpy as np

from decks import EDGE_S, TERMINATION_V, BenchError, header, pwl_text

# wake
WAKE_STEP_S = 20e-9
WAKE_STOP_S = 3e-6
# The LA output and the driver current count as settled within 10 % of their final values,
# since the limiting LA and the slicers work the same a few percent either side.
WAKE_BAND = 0.10


# wake of 16 lanes on one bias_gen a die

def wake_deck(env, common_mode_v):
    """Both dies' bias_gen with one lane's blocks and fifteen more lumped, then a wake.

    ngspice's m does not reach the kit resistors inside our cells, so the other fifteen lanes
    are kit devices with m=15 at the nodes that move at wake: tail mirrors, their switches,
    the pairs above them and the kick dummies beside them, and die A's bias filters with their
    decoupling, mirrors and dummies. Die B's tails and die A's drivers all turn on at
    WAKE_STEP_S, the worst case, because the logic restores tx_en and rx_en together.
    """
    vdd = float(env["SIGNOFF_VDD"])
    lines = header(env, "wake of sixteen lanes: bias_gen with the lumped lane load", parents=["rx_afe", "rx_la"])
    wake = pwl_text([(0, 0), (WAKE_STEP_S, 0), (WAKE_STEP_S + EDGE_S, vdd)])
    lines += [f"Vsup vdd 0 {vdd}", "Vpd pd 0 0", f"Vterm vterm 0 {TERMINATION_V}",
              f"Ven en_ideal 0 {wake}", "Ren en_ideal en 1k", f"Vcm cm_lanes 0 {common_mode_v}"]

    # die B, one lane of blocks
    lines += ["Xbias_b pd nbias pbias vref vdd 0 bias_gen",
              "Iin 0 in 100u",
              "Xafe in s1p s1n vref nbias pbias vdd 0 rx_afe",
              "Xsdc2 s1p s1n s2p s2n nbias en vdd 0 rx_sdc2",
              "Xla s2p s2n lap lan 0 vdd en 0 nbias vdd 0 rx_la"]

    # die B, fifteen more lanes lumped
    lines += ["* rx_sdc2 and three LA stages at gain code 2: 96 tail units, 48 switch units and 24 pair units a lane",
              "XTn sink nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=1440 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "XSn tail en sink 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=720 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "XPn vdd cm_lanes tail 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 m=360 ad=0.87 as=0.87 pd=6.58 ps=6.58",
              "* the 18 tail units a lane that gain code 2 leaves off",
              "XTo vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=270 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "* front ends and clock paths, always on, as mirror gates",
              "XLN vdd nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=2400 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "XLP 0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=960 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "* kick dummies of rx_sdc2 and of the two segments a stage that gain code 2 switches",
              "XKs enb_b nbias enb_b 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=15 ad=2.9 as=2.9 pd=20.58 ps=20.58",
              "XKa enb_b nbias enb_b 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=90 ad=1.45 as=1.45 pd=10.58 ps=10.58",
              "* the third segment's dummies, off at gain code 2",
              "XKo vdd nbias vdd 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 m=45 ad=0.725 as=0.725 pd=5.58 ps=5.58",
              "Renb_b enb_ideal enb_b 1k"]

    # die A, one driver
    lines += ["Xbias_a pd nbias_a pbias_a vref_a vdd 0 bias_gen",
              f"Vdin din 0 {vdd}", "Vdinb dinb 0 0",
              "Xdrv din dinb en nbias_a pbias_a pad_sense vdd 0 tx_drv",
              "Rline pad vterm 50"]

    # die A, fifteen more drivers lumped behind their own bias filters
    lines += ["XRFn nbias_a nlocal 0 sky130_fd_pr__res_high_po_0p35 l=1.33",
              "XRFp pbias_a plocal 0 sky130_fd_pr__res_high_po_0p35 l=1.33",
              "XCn 0 nlocal 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8 m=15 ad=2.32 as=2.32 pd=16.58 ps=16.58",
              "XCp vdd plocal vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 m=15 ad=2.32 as=2.32 pd=16.58 ps=16.58",
              "XMn nsink nlocal 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=315 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "XMp psource plocal vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=315 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "XSn_a vdd en nsink 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=60 ad=0.58 as=0.58 pd=4.58 ps=4.58",
              "XSp_a lines enb_a psource vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=60 ad=1.16 as=1.16 pd=8.58 ps=8.58",
              "XKn_a enb_a nlocal enb_a 0 sky130_fd_pr__nfet_01v8 w=9 l=0.5 m=15 ad=2.61 as=2.61 pd=18.58 ps=18.58",
              "XKp_a en plocal en vdd sky130_fd_pr__pfet_01v8 w=19.5 l=0.5 m=15 ad=5.655 as=5.655 pd=39.58 ps=39.58",
              f"Venb enb_ideal 0 {pwl_text([(0, vdd), (WAKE_STEP_S, vdd), (WAKE_STEP_S + EDGE_S, 0)])}",
              "Renb enb_ideal enb_a 1k",
              "Rlines lines vterm 3.33"]
    lines.append("Vsense pad_sense pad 0")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(lap) v(lan) i(vsense) v(nbias) v(pbias) v(nbias_a) v(pbias_a)",
              f"tran 0.1n {WAKE_STOP_S} 0 1n",
              "let vla = v(lap) - v(lan)",
              "wrdata wake.txt vla i(vsense) v(nbias) v(pbias) v(nbias_a) v(pbias_a)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_time_s(time_s, value, start_s, band):
    """Time after start_s from which value stays within band of its final value."""
    final = value[-1]
    outside = np.flatnonzero((time_s >= start_s) & (np.abs(value - final) > band))
    if outside.size == 0:
        return 0.0
    settled_s = time_s[outside[-1] + 1] - start_s if outside[-1] + 1 < time_s.size else np.inf
    if settled_s > 0.8 * (time_s[-1] - start_s):
        raise BenchError("a wake signal was still moving in the last fifth of the run")
    return float(settled_s)


def wake_figures(runner):
    """Settling after the wake: the LA output and die A's pad current within WAKE_BAND of final.

    The bias lines themselves take longer to settle to 1 %, and are reported beside it.
    """
    names, data = runner.table("wake.txt", 7)
    time_s = data[:, 0]
    settles = {}
    for column, name in enumerate(names[1:], start=1):
        band = WAKE_BAND if column <= 2 else 0.01
        settles[name] = settle_time_s(time_s, data[:, column], WAKE_STEP_S, band * abs(data[-1, column]))
    return settles

