#!/usr/bin/env python3
"""Forwarded clock through idle and wake: the lane with tx_en and rx_en low for a while, clk_en held."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import decks  # noqa: E402
import lane  # noqa: E402
import lane_clock  # noqa: E402
from measure import compare  # noqa: E402

IDLE_S = 16e-9
WAKE_S = 36e-9
RUN_S = 56e-9
WINDOW_S = 4e-9                 # edges that set the phase before idle and at the end
SAVES = ["v(clk)", "v(clkb)", "i(vdata)", "i(vrx_data)", "v(xrx.lap)", "v(xrx.lan)"]


def main():
    env = decks.environment()
    directory = pathlib.Path(env["SIGNOFF_DIR"])
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text("set num_threads=1\n")
    (directory / "kit_cells.spice").write_text(decks.kit_cells_text())
    vdd = float(env["SIGNOFF_VDD"])

    steps = {"tx_en": ((IDLE_S, 0), (WAKE_S, 1)), "rx_en": ((IDLE_S, 0), (WAKE_S, 1))}
    clock_start = lane_clock.settled_clock_start(env, directory)
    deck, _ = lane.lane_deck(env, lane.INTERIM_CODES, RUN_S, SAVES, decks.METHOD, enable_steps=steps,
                              clock_start=clock_start)
    data, figures = decks.run_ngspice(deck, "clock_idle", directory)
    time_s = data["time"]

    # receive clock edges and pulses
    rising_s = compare.clock_edges_s(time_s, data["v(clk)"], vdd, edge="rising")
    falling_s = compare.clock_edges_s(time_s, data["v(clk)"], vdd, edge="falling")
    rising_b_s = compare.clock_edges_s(time_s, data["v(clkb)"], vdd, edge="rising")
    idle_edges = np.count_nonzero((rising_s > IDLE_S) & (rising_s < WAKE_S))
    idle_edges_b = np.count_nonzero((rising_b_s > IDLE_S) & (rising_b_s < WAKE_S))
    late = rising_s[rising_s > IDLE_S - WINDOW_S]
    largest_gap_s = np.diff(late).max()
    edges_s = np.sort(np.concatenate([rising_s, falling_s]))
    edges_s = edges_s[edges_s > IDLE_S - WINDOW_S]
    narrowest_s = np.diff(edges_s).min()

    # phase against the phase just before idle
    before = rising_s[(rising_s > IDLE_S - WINDOW_S) & (rising_s < IDLE_S)]
    end = rising_s[rising_s > RUN_S - WINDOW_S]
    if before.size < 3 or end.size < 3:
        raise decks.BenchError("too few clock edges before idle or at the end of the run")
    period_s = lane.CLOCK_PERIOD_S
    reference_s = np.angle(np.mean(np.exp(2j * np.pi * before / period_s))) / (2 * np.pi) * period_s
    deviation_s = (rising_s[rising_s > IDLE_S] - reference_s + period_s / 2) % period_s - period_s / 2
    excursion_s = np.abs(deviation_s).max()
    end_shift_s = np.mean((end - reference_s + period_s / 2) % period_s - period_s / 2)

    # the data path is parked in idle
    idle = (time_s > IDLE_S + 4e-9) & (time_s < WAKE_S)
    active = (time_s > IDLE_S - 6e-9) & (time_s < IDLE_S)
    data_current = data["i(vdata)"] + data["i(vrx_data)"]       # die A's and die B's
    idle_ma = -np.trapezoid(data_current[idle], time_s[idle]) / (time_s[idle][-1] - time_s[idle][0]) * 1e3
    active_ma = -np.trapezoid(data_current[active], time_s[active]) / (time_s[active][-1] - time_s[active][0]) * 1e3
    la_swing_mv = np.ptp((data["v(xrx.lap)"] - data["v(xrx.lan)"])[idle]) * 1e3

    print(f"idle from {IDLE_S * 1e9:.0f} ns to {WAKE_S * 1e9:.0f} ns, tx_en and rx_en low, clk_en high")
    print(f"ngspice: {figures['iterations']:.0f} iterations, {figures['timepoints']:.0f} timepoints, "
          f"{figures['total_s']:.0f} s in all")
    print(f"idle_clk_edges = {idle_edges}")
    print(f"idle_clkb_edges = {idle_edges_b}")
    print(f"largest_gap_ps = {largest_gap_s * 1e12:.1f}")
    print(f"narrowest_pulse_ps = {narrowest_s * 1e12:.1f}")
    print(f"phase_excursion_ps = {excursion_s * 1e12:.1f}")
    print(f"end_phase_shift_ps = {end_shift_s * 1e12:.1f}")
    print(f"data_supply_active_ma = {active_ma:.3f}")
    print(f"data_supply_idle_ma = {idle_ma:.3f}")
    print(f"idle_la_swing_mv = {la_swing_mv:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.BenchError, ValueError) as error:
        print(f"clock idle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
