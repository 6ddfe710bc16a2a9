#!/usr/bin/env python3
"""rx_deser at one corner, fed by both slicers and clocked by rx_ckbuf."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import decks  # noqa: E402
from measure import compare, energy, prbs, slicer  # noqa: E402

BIT_RATE_HZ = 2e9
UI_S = 1.0 / BIT_RATE_HZ
CLOCK_PERIOD_S = 2 * UI_S
WORDS = 6
# The word clock divider starts in a set state, so wclk rises after the 6th rising edge of
# clk and every 8th after it. The word at the 6th edge still holds bits from before the
# shift registers filled, so the first word compared is the one at the 14th (13.5 ns).
DIVIDER_START = {"div2": 1, "div4m": 1, "div4": 1, "sync4": 0, "div8": 0, "load": 0}
FIRST_WORD_S = 13e-9
RUN_S = 58e-9
# We start the pattern 16 bits in, which keeps the energy window on the same stretch of
# PRBS7 as in earlier runs. The energy figure moves by up to 4 % with the stretch.
PATTERN_START = 16
SLICER_SOURCE_OHM = 500         # about an LA stage's load resistor
SLICER_SWING_V = 0.25           # a side, below the LA's limited swing
SLICER_COMMON_BELOW_VDD_V = 0.3
# The slicers must decide in the middle of each bit at every corner, so the data edges are
# placed half a UI after the sampling edges, from rx_ckbuf's delay measured in a short run
# with its load lumped (slicer clock pins and rx_deser, about 80 fF a side).
CLOCK_LOAD = "80f"
BUFFER_RUN_S = 3e-9
SAVES = ["v(wclk)", "i(vdeser)", "v(clk)", "v(qa)", "v(qb)"] + [f"v(d{bit})" for bit in range(16)]


def buffer_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    return "\n".join([f"lerwick-span rx_ckbuf delay at {env['SIGNOFF_CORNER']}",
                      f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}",
                      ".include kit_cells.spice", f"Vclock vdd_clk 0 {vdd}", f"Vbench vbench 0 {vdd}", "Vss vss 0 0",
                      decks.driven("ckin", decks.pulse_clock(CLOCK_PERIOD_S, 0.0, vdd)),
                      "Xbuffer ckin clk clkb vdd_clk vss rx_ckbuf",
                      f"Cclk clk vss {CLOCK_LOAD}", f"Cclkb clkb vss {CLOCK_LOAD}",
                      ".save v(ckin) v(clk)", f".tran 1p {BUFFER_RUN_S:.4e}", ".end"]) + "\n"


def buffer_delay_s(env, directory):
    """Rising ckin to rising clk, the last edge of the short run."""
    vdd = float(env["SIGNOFF_VDD"])
    data, _ = decks.run_ngspice(buffer_deck(env), "buffer", directory, timed=False)
    ckin_s = compare.clock_edges_s(data["time"], data["v(ckin)"], vdd, edge="rising")
    clk_s = compare.clock_edges_s(data["time"], data["v(clk)"], vdd, edge="rising")
    if ckin_s.size < 2 or clk_s.size < 2:
        raise decks.BenchError("rx_ckbuf's short run gave too few clock edges")
    return float(clk_s[-1] - ckin_s[ckin_s < clk_s[-1]][-1])


def deser_deck(env, stop_s, data_delay_s):
    vdd = float(env["SIGNOFF_VDD"])
    bits = int(stop_s / UI_S) + 2
    pattern = prbs.prbs7(PATTERN_START + bits)[PATTERN_START:]
    common_v = vdd - SLICER_COMMON_BELOW_VDD_V

    lines = [f"lerwick-span rx_deser at {env['SIGNOFF_CORNER']}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             ".include kit_cells.spice",
             f".include {decks.ROOT / 'circuits' / 'rx_deser.spice'}"]

    # supplies
    lines += [f"Vdeser vdd_deser 0 {vdd}", f"Vslicer vdd_slicer 0 {vdd}", f"Vclock vdd_clk 0 {vdd}",
              f"Vbench vbench 0 {vdd}", "Vss vss 0 0"]

    # clock into rx_ckbuf
    lines.append(decks.driven("ckin", decks.pulse_clock(CLOCK_PERIOD_S, 0.0, vdd)))
    lines.append("Xbuffer ckin clk clkb vdd_clk vss rx_ckbuf")

    # LA output as the slicers see it
    lines.append(f"Vlap lap_ideal 0 {scaled_pwl(pattern, common_v, SLICER_SWING_V, data_delay_s)}")
    lines.append(f"Vlan lan_ideal 0 {scaled_pwl(pattern, common_v, -SLICER_SWING_V, data_delay_s)}")
    lines.append(f"Rlap lap_ideal lap {SLICER_SOURCE_OHM}\nRlan lan_ideal lan {SLICER_SOURCE_OHM}")
    for slicer_name in ("a", "b"):
        for bit in range(6):
            lines.append(decks.static_bit(f"trim{slicer_name}{bit}", 0, vdd).strip())
    trims = {name: " ".join(f"trim{name}{bit}" for bit in range(6)) for name in ("a", "b")}
    lines.append(f"Xslicer_a lap lan clk {trims['a']} qa qa_b vdd_slicer vss rx_slicer")
    lines.append(f"Xslicer_b lap lan clkb {trims['b']} qb qb_b vdd_slicer vss rx_slicer")

    # the block and its outputs' load
    lines.append("Xdeser qa qb clk clkb " + " ".join(f"d{bit}" for bit in range(16)) +
                 " wclk vdd_deser vss rx_deser")
    lines += [f"Cload_d{bit} d{bit} vss 5f" for bit in range(16)]
    lines.append("Cload_wclk wclk vss 10f")

    # divider start
    lines.append(".ic " + " ".join(f"v(xdeser.{node})={vdd * level:.4g}" for node, level in DIVIDER_START.items()))

    lines.append(".save " + " ".join(SAVES))
    # With KLU the direct operating point does not converge on this deck, so we go
    # straight to gmin stepping.
    lines.append(f".options method={decks.METHOD} acct klu noopiter")
    lines.append(f".tran 5p {stop_s:.4e} 0 25p")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def scaled_pwl(pattern, common_v, swing_v, delay_s):
    """The pattern as common_v +- swing_v, each bit held for a UI from delay_s on."""
    text = decks.pwl_bits(pattern, UI_S, delay_s, 1.0)
    values = text[4:-1].split()
    points = []
    for t, level in zip(values[0::2], values[1::2]):
        points.append(f"{t} {common_v + swing_v * (2 * float(level) - 1):.4g}")
    return "pwl(" + " ".join(points) + ")"


def main():
    env = decks.environment()
    directory = pathlib.Path(env["SIGNOFF_DIR"])
    directory.mkdir(parents=True, exist_ok=True)
    (directory / ".spiceinit").write_text("set num_threads=1\n")
    (directory / "kit_cells.spice").write_text(decks.kit_cells_text())
    vdd = float(env["SIGNOFF_VDD"])

    delay_s = buffer_delay_s(env, directory)
    data_delay_s = (delay_s + UI_S / 2) % UI_S
    data, figures = decks.run_ngspice(deser_deck(env, RUN_S, data_delay_s), "deser", directory)
    time_s = data["time"]

    # words against the bits each slicer actually gave, where rx_deser's input latches take them
    signals = [data[f"v(d{bit})"] for bit in range(16)]
    words = compare.sample_logic(time_s, data["v(wclk)"], signals, vdd, edge="rising")
    edges_s = compare.clock_edges_s(time_s, data["v(wclk)"], vdd, edge="rising")
    words = words[edges_s[: len(words)] >= FIRST_WORD_S]
    if len(words) < WORDS:
        raise decks.BenchError(f"{len(words)} words from {FIRST_WORD_S * 1e9:.1f} ns, {WORDS} expected; "
                               f"the word clock did not start where the divider was set")
    a_words, b_words = compare.slicer_streams(words)
    a_bits, b_bits = slicer.slicer_bits(time_s, data["v(clk)"], data["v(qa)"], data["v(qb)"], vdd, 0.0)
    errors_a, start_a = slicer.stream_errors(a_words, a_bits)
    errors_b, start_b = slicer.stream_errors(b_words, b_bits)
    errors, bits = errors_a + errors_b, a_words.size + b_words.size

    # The slicers' own bits against the pattern only say whether the bench's data timing suits
    # this corner, so they are reported and judge nothing.
    try:
        alignment = compare.find_alignment(a_bits[start_a:], b_bits[start_b:], decks.PATTERN)
        slicer_errors, _ = compare.count_errors(a_bits[start_a:], b_bits[start_b:], decks.PATTERN, alignment)
    except ValueError:
        slicer_errors = None
    first_s = edges_s[edges_s >= FIRST_WORD_S][0]
    deser_energy = energy.energy_per_bit_pj(time_s, -data["i(vdeser)"], vdd, BIT_RATE_HZ, first_s, time_s[-1])

    slicer_text = ("the slicers' bits do not lock to the pattern" if slicer_errors is None else
                   f"the slicers gave {slicer_errors} bits off the pattern")
    print(f"{len(words)} words from {first_s * 1e9:.2f} ns against slicer bits {start_a} (A) and {start_b} (B) on; "
          + slicer_text)
    print(f"rx_ckbuf delay {delay_s * 1e12:.0f} ps, data edges {data_delay_s * 1e12:.0f} ps after each clock edge "
          f"at its input")
    print(f"ngspice: {figures['iterations']:.0f} iterations, {figures['timepoints']:.0f} timepoints, "
          f"{figures['total_s']:.0f} s in all")
    print(f"errors = {errors}")
    print(f"bits = {bits}")
    print(f"energy_pj_per_bit = {deser_energy:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (decks.BenchError, ValueError) as error:
        print(f"deser bench failed: {error}", file=sys.stderr)
        sys.exit(1)
