import argparse

import numpy as np
import pytest

from pam4lane import lane

UI = lane.UI


# EDGES

def test_edges_of_a_ramp_pulse():
    t = np.linspace(0, 10e-9, 10001)
    v = np.interp(t, [0, 2e-9, 3e-9, 6e-9, 7e-9, 10e-9], [0, 0, 1.8, 1.8, 0, 0])
    assert lane.rising_edges(t, v, 0.9) == pytest.approx([2.5e-9], abs=1e-13)
    assert lane.falling_edges(t, v, 0.9) == pytest.approx([6.5e-9], abs=1e-13)
    # a threshold low on the slope moves the rising edge earlier and the falling edge later
    assert lane.rising_edges(t, v, 0.45)[0] == pytest.approx(2.25e-9, abs=1e-13)
    assert lane.falling_edges(t, v, 0.45)[0] == pytest.approx(6.75e-9, abs=1e-13)
    assert list(lane.crossings(t, v, 0.9)) == pytest.approx([2.5e-9, 6.5e-9], abs=1e-13)


def test_preceding_event():
    events = np.array([1.0, 2.0, 4.0])
    out = lane.preceding(events, np.array([0.5, 1.0, 3.9, 9.0]))
    assert np.isnan(out[0])
    assert list(out[1:]) == [1.0, 2.0, 4.0]


# CLOCK PATH DELAY

def synthetic_clock_path(line_delay, divider_delay, receiver_delay=80e-12, cycles=12):
    period = 2 * UI
    pad = np.sort(np.concatenate([np.arange(cycles) * period, np.arange(cycles) * period + UI])) + 1e-9
    line_in_rise = pad[0::2] + receiver_delay
    line_in_fall = pad[1::2] + receiver_delay
    out_rise = line_in_rise + line_delay
    out_fall = line_in_fall + line_delay
    phases = np.sort(np.concatenate([out_rise, out_fall])) + divider_delay
    return pad, (line_in_rise, line_in_fall), (out_rise, out_fall), phases


@pytest.mark.parametrize("line_delay", [100e-12, 730e-12, 2400e-12])
def test_clock_path_delay_known_answer(line_delay):
    pad, line_in, line_out, phases = synthetic_clock_path(line_delay, 150e-12)
    total = lane.clock_path_delay(pad, line_in, line_out, phases)
    expected = 80e-12 + line_delay + 150e-12
    assert np.nanmax(np.abs(total - expected)) < 1e-13


def test_clock_path_delay_longer_than_a_period_is_not_folded():
    # a delay of several UI must come back whole, not modulo the clock period
    pad, line_in, line_out, phases = synthetic_clock_path(3 * UI + 40e-12, 100e-12)
    total = lane.clock_path_delay(pad, line_in, line_out, phases)
    assert np.nanmedian(total) == pytest.approx(80e-12 + 3 * UI + 40e-12 + 100e-12, abs=1e-13)


def test_clock_path_delay_without_edges_fails():
    with pytest.raises(lane.LaneError):
        lane.clock_path_delay(np.array([0.0]), (np.array([]), np.array([])),
                              (np.array([]), np.array([])), np.array([1e-9]))


# SYMBOL TIMING

def pam4_wave(levels, start, transition=100e-12, step=2e-12, vddq=0.6):
    t = np.arange(0, start + (len(levels) + 4) * UI, step)
    v = np.zeros_like(t)
    value = np.asarray(levels) * vddq / 3
    for n, level in enumerate(value):
        before = value[n - 1] if n else 0.0
        edge = start + n * UI
        ramp = np.clip((t - edge + transition / 2) / transition, 0, 1)
        v = np.where(t >= edge - transition / 2, before + (level - before) * ramp, v)
    return t, v


@pytest.mark.parametrize("start", [3.21e-9, 3.46e-9])
def test_symbol_start_finds_the_delay(start):
    levels = np.array([0, 3, 1, 2, 2, 0, 3, 3, 1, 0, 2, 1, 3, 0, 1, 2] * 4)
    t, v = pam4_wave(levels, start)
    found = lane.symbol_start(t, v, levels, UI, [0.1, 0.3, 0.5])
    assert found == pytest.approx(start, abs=2e-12)


def test_symbol_start_refuses_a_wrong_stream():
    levels = np.array([0, 3, 1, 2, 2, 0, 3, 3, 1, 0, 2, 1, 3, 0, 1, 2] * 4)
    t, v = pam4_wave(levels, 3e-9)
    with pytest.raises(lane.LaneError):
        lane.symbol_start(t, v, 3 - levels, UI, [0.1, 0.3, 0.5])


# INPUT FILES

def arguments(tmp_path, header_text, netlist_text):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    if header_text is not None:
        header.write_text(header_text)
    if netlist_text is not None:
        netlist.write_text(netlist_text)
    return argparse.Namespace(header=str(header), netlist=str(netlist), dir=str(tmp_path))


GOOD_HEADER = ".include /pdk/sky130A/libs.tech/combined/models_fet.spice\n.temp 27\n.param vdd=1.8\n.param vddq=0.6\n"
GOOD_NETLIST = "".join(f".subckt {cell} a b\n.ends\n" for cell in lane.CELLS)


def test_setup_reads_a_good_header(tmp_path, monkeypatch):
    monkeypatch.chdir(lane.Path(__file__).resolve().parents[1])
    setup = lane.read_setup(arguments(tmp_path, GOOD_HEADER, GOOD_NETLIST))
    assert (setup["vdd"], setup["vddq"], setup["temp"]) == (1.8, 0.6, 27.0)


@pytest.mark.parametrize("header,netlist,message", [
    (None, GOOD_NETLIST, "header file is missing"),
    (GOOD_HEADER, None, "netlist file is missing"),
    (".temp 27\n.param vdd=1.8\n", GOOD_NETLIST, "garbled"),
    (GOOD_HEADER.replace("vddq=0.6", "vddq=zero"), GOOD_NETLIST, "garbled"),
    (GOOD_HEADER.replace("sky130A", "nokit"), GOOD_NETLIST, "no SKY130"),
    (GOOD_HEADER, GOOD_NETLIST.replace(".subckt demux", ".subckt demuxx"), "demux"),
    (GOOD_HEADER, GOOD_NETLIST.replace(".subckt cal_comparator", ".subckt cal_comp"), "cal_comparator"),
])
def test_setup_refuses_bad_input(tmp_path, monkeypatch, header, netlist, message):
    monkeypatch.chdir(lane.Path(__file__).resolve().parents[1])
    with pytest.raises(lane.LaneError, match=message):
        lane.read_setup(arguments(tmp_path, header, netlist))


# LANE RUNS

@pytest.mark.parametrize("count", [1, 2, 3, 4, 8])
def test_runs_cover_the_period_once(count):
    prbs = lane.symbols.prbs7_symbols(127)
    runs = lane.segments(count)
    assert 1 <= len(runs) <= count
    compared = np.concatenate([run["compared"] for run in runs])
    assert list(compared) == list(prbs)
    shares = [len(run["compared"]) for run in runs]
    assert max(shares) - min(shares) <= 1
    for run in runs:
        sent = run["sent"]
        assert len(sent) % 8 == 0 and len(run["compared"]) > 0
        assert lane.LEAD + len(run["compared"]) + lane.TAIL <= len(sent) < lane.LEAD + len(run["compared"]) + lane.TAIL + 8
        # the tail and the padding go on with the PRBS
        after = [prbs[(run["first"] + len(run["compared"]) + n) % 127] for n in range(len(sent) - run["offset"] - len(run["compared"]))]
        assert list(sent[run["offset"] + len(run["compared"]):]) == after
        share = sent[run["offset"]:run["offset"] + len(run["compared"])]
        assert list(share) == list(run["compared"])
        # the lead is the cyclic PRBS ahead of the share
        ahead = [prbs[(run["first"] - n) % 127] for n in range(lane.LEAD, 0, -1)]
        assert list(sent[:lane.LEAD]) == ahead
        assert run["offset"] == lane.LEAD


def test_two_runs_split_the_period_evenly():
    assert [len(run["compared"]) for run in lane.segments(2)] == [64, 63]
    assert [len(run["sent"]) for run in lane.segments(2)] == [80, 80]


@pytest.mark.parametrize("count", [0, 128])
def test_impossible_run_counts_fail(count):
    with pytest.raises(lane.LaneError, match="cannot go into"):
        lane.segments(count)


def test_latches_start_low():
    line = lane.latch_states(1.8)
    assert line.startswith(".ic ")
    assert "v(xlane.xrx.s0l)=0 v(xlane.xrx.s0lb)=1.8" in line
    assert line.count("=0 ") + line.endswith("=0") == 12 and line.count("=1.8") == 12


RUSAGE_LOG = """Total iterations = 100
Transient iterations = 98765
Transient timepoints = 12345
Transient analysis time = 612.5
Circuit Equations = 14953
"""


def test_run_statistics_known_answer():
    figures = lane.run_statistics(RUSAGE_LOG)
    assert figures == {"newton_iterations": 98765, "time_points": 12345, "analysis_s": 612.5,
                       "equations": 14953}


@pytest.mark.parametrize("log", [RUSAGE_LOG.replace("Transient timepoints = 12345\n", ""),
                                 RUSAGE_LOG.replace("98765", "many"), ""])
def test_run_statistics_refuses_a_missing_or_garbled_figure(log):
    with pytest.raises(lane.LaneError):
        lane.run_statistics(log)


def test_first_word_stands_from_the_start():
    setup = {"vddq": 0.6, "vdd": 1.8}
    sent = np.array([3] * 8 + [0] * 8)
    deck = lane.lane_deck(setup, {"trim_up": 1, "trim_down": 2}, {"phase_code": 3}, sent)
    # level 3 is Gray 10, so the msb of symbol 0 (bit 1) is high, through an inverter
    source = next(line for line in deck.splitlines() if line.startswith("V_x1 "))
    assert source.startswith("V_x1 x1_b 0 pwl(0.0000e+00 0 ")
    launch = lane.FIRST_CK250 + lane.LAUNCH_DELAY
    assert f"{launch:.4e} 0 {launch + lane.EDGE:.4e} {{vdd}}" in source
    assert deck.count(".tran ") == 1 and lane.LANE_OPTIONS in deck


def test_run_stops_after_the_last_compared_word():
    setup = {"vddq": 0.6, "vdd": 1.8}
    sent = np.array([3] * 8 + [0] * 8)
    codes = ({"trim_up": 1, "trim_down": 2}, {"phase_code": 3})
    whole = lane.lane_deck(setup, *codes, sent)
    early = lane.lane_deck(setup, *codes, sent, compared_end=12)
    assert f".tran 1p {lane.TX_START + 16 * lane.UI + lane.RX_LATENCY:.4e} " in whole
    assert f".tran 1p {lane.TX_START + 12 * lane.UI + lane.RX_LATENCY:.4e} " in early


# EVALUATION OF A RUN

def ideal_pam4(t, sent, start):
    symbol = np.floor((t - start) / UI).astype(int)
    inside = (symbol >= 0) & (symbol < len(sent))
    level = np.where(inside, sent[np.clip(symbol, 0, len(sent) - 1)], 0) * 0.2
    ramp = np.clip((t - start - symbol * UI) / 50e-12, 0, 1)
    previous = np.where((symbol >= 1) & inside, sent[np.clip(symbol - 1, 0, len(sent) - 1)] * 0.2, 0.0)
    return previous + (level - previous) * ramp


TX_AHEAD = 40e-12  # the transmit pad leads the receive pad


def synthetic_run(flip=None, start=5e-9, skew=0.0, stop=None):
    """An ideal lane run: PAM4 at 200 mV a level with 50 ps ramps, slicer clocks at mid-symbol,
    received words three symbols behind the stream, and 1 mA from VDD."""
    run = lane.segments(1, share=30)[0]
    sent = run["sent"]
    t = np.arange(0.0, start + (len(sent) + 24) * UI if stop is None else stop, 1e-12)
    rxd = ideal_pam4(t, sent, start)

    received = np.concatenate([[1, 2, 1], sent, [0] * 13])
    if flip is not None:
        received[3 + run["offset"] + flip] = {0: 1, 1: 0, 2: 3, 3: 2}[int(received[3 + run["offset"] + flip])]
    words = received[:8 * (len(received) // 8)].reshape(-1, 8)
    data = {"time": t, "v(xlane.rxd)": rxd, "v(xlane.txd)": ideal_pam4(t, sent, start - TX_AHEAD), "i(vdd)": np.full(t.size, -1e-3), "i(vddq)": np.zeros(t.size)}
    period = 4e-9
    fall = 12e-9 + np.arange(len(words)) * period
    data["v(rxck250)"] = np.where(((t - fall[0] + period / 2) % period) < period / 2, 1.8, 0.0)
    word_index = np.clip(np.floor((t - fall[0] + period / 2) / period).astype(int), 0, len(words) - 1)
    thermometer = np.array([[0, 0, 0], [1, 0, 0], [1, 1, 0], [1, 1, 1]])
    for bit in range(24):
        position, threshold = divmod(bit, 3)
        data[f"v(r{bit})"] = thermometer[words[word_index, position], threshold] * 1.8
    for k, name in enumerate((0, 90, 180, 270)):
        edges = start + skew + (np.arange(k, len(sent), 4) + 0.5) * UI
        data[f"v(xlane.xrx.ph{name})"] = np.where(np.any(np.abs(t[:, None] - edges - 0.2e-9) < 0.2e-9, axis=1),
                                                   1.8, 0.0)
    for k, value in zip((1, 3, 5), (0.1, 0.3, 0.5)):
        data[f"v(xlane.xrx.vref{k})"] = np.full(t.size, value)
    run["data"] = data
    return run


def test_evaluate_an_ideal_run():
    result = lane.evaluate({"vdd": 1.8, "vddq": 0.6}, [synthetic_run()])
    assert result["bit_errors"] == 0 and result["bits_compared"] == 60
    for name in ("eye_lower_mv", "eye_middle_mv", "eye_upper_mv"):
        assert result[name] == pytest.approx(200, abs=1)
    # 50 ps ramps close each eye by at most 0.1 UI
    assert 0.9 <= result["eye_width_ui"] <= 0.95
    # 1.8 mW over 30 symbols of 500 ps, shared by 60 bits
    assert result["energy_pj_per_bit"] == pytest.approx(0.45, rel=0.01)
    assert result["alignment_symbols"] == (3 + lane.LEAD) % 8
    # the eye centre sits half a ramp after mid-symbol, so a clock at mid-symbol is 25 ps early
    assert result["sampling_offset_ps"] == pytest.approx(-25, abs=2)


def test_evaluate_counts_a_flipped_symbol_and_a_late_clock():
    result = lane.evaluate({"vdd": 1.8, "vddq": 0.6}, [synthetic_run(flip=7, skew=100e-12)])
    assert result["bit_errors"] == 1
    assert result["sampling_offset_ps"] == pytest.approx(75, abs=2)


def test_evaluate_refuses_a_run_that_received_nothing():
    run = synthetic_run()
    for bit in range(24):
        run["data"][f"v(r{bit})"] = np.zeros_like(run["data"]["time"])
    with pytest.raises(lane.LaneError, match="not received"):
        lane.evaluate({"vdd": 1.8, "vddq": 0.6}, [run])


def test_evaluate_measures_the_capture_latency():
    run = synthetic_run()
    result = lane.evaluate({"vdd": 1.8, "vddq": 0.6}, [run])
    # the last compared symbol is received symbol 3 + 8 + 29, in word 5, captured at 12 + 5 * 4 ns;
    # it ends at the transmit pad 38 symbols after the stream starts there, and a boundary is read
    # where the 50 ps ramps cross the middle threshold
    tx_end = 5e-9 - TX_AHEAD + (lane.LEAD + 30) * UI + 25e-12
    assert result["capture_latency_ns"] == pytest.approx((32e-9 - tx_end) * 1e9, abs=0.005)
    assert result["after_capture_ns"] == pytest.approx((run["data"]["time"][-1] - 32e-9) * 1e9, abs=0.005)
    late = lane.evaluate({"vdd": 1.8, "vddq": 0.6}, [synthetic_run(start=5.3e-9)])
    assert late["capture_latency_ns"] == pytest.approx(result["capture_latency_ns"] - 0.3, abs=0.005)


def test_worst_latency_and_least_margin_over_runs_in_either_order():
    early, late = synthetic_run(), synthetic_run(start=5.3e-9, stop=34e-9)
    setup = {"vdd": 1.8, "vddq": 0.6}
    one = lane.evaluate(setup, [early])
    other = lane.evaluate(setup, [late])
    assert other["after_capture_ns"] < one["after_capture_ns"]
    for runs in ([early, late], [late, early]):
        both = lane.evaluate(setup, runs)
        assert both["capture_latency_ns"] == pytest.approx(one["capture_latency_ns"])
        assert both["after_capture_ns"] == pytest.approx(other["after_capture_ns"])


def test_a_run_that_stops_before_its_last_word_fails_clearly():
    # word 5 carries the last compared symbol and is captured at 32 ns
    run = synthetic_run(stop=31.5e-9)
    with pytest.raises(lane.LaneError, match="stopped before the word carrying its last compared symbol"):
        lane.evaluate({"vdd": 1.8, "vddq": 0.6}, [run])


def test_a_run_without_the_transmit_pad_fails():
    run = synthetic_run()
    del run["data"]["v(xlane.txd)"]
    with pytest.raises(lane.LaneError, match=r"lacks v\(xlane.txd\)"):
        lane.evaluate({"vdd": 1.8, "vddq": 0.6}, [run])


def test_one_run_holds_every_compared_symbol():
    assert lane.RUNS == 1
    (run,) = lane.segments(lane.RUNS)
    assert len(run["compared"]) == 127 and 2 * len(run["compared"]) == 254
    assert len(run["sent"]) == 144 and run["offset"] == lane.LEAD


@pytest.mark.parametrize("lead", [8, 25])
def test_a_longer_lead_keeps_the_compared_symbols(lead):
    (run,) = lane.segments(1, lead=lead)
    prbs = lane.symbols.prbs7_symbols(127)
    assert run["offset"] == lead and len(run["sent"]) % 8 == 0
    assert list(run["sent"][lead:lead + 127]) == list(prbs)
    assert list(run["sent"][:lead]) == [prbs[(-n) % 127] for n in range(lead, 0, -1)]


def test_a_negative_lead_fails():
    with pytest.raises(lane.LaneError, match="lead"):
        lane.segments(1, lead=-1)


def test_the_tail_sets_the_stop():
    setup = {"vddq": 0.6, "vdd": 1.8}
    sent = np.array([3] * 8 + [0] * 8)
    deck = lane.lane_deck(setup, {"trim_up": 1, "trim_down": 2}, {"phase_code": 3}, sent, compared_end=12,
                          tail=6.5e-9)
    assert f".tran 1p {lane.TX_START + 12 * UI + 6.5e-9:.4e} " in deck


def test_aggressors_keep_their_place_against_the_compared_symbols():
    prbs = lane.symbols.prbs7_symbols(127, seed=0x15)
    usual = lane.aggressor_levels(0x15, 144)
    # the usual lead sends the aggressors' PRBS from its start
    assert list(usual[:127]) == list(prbs) and list(usual[127:]) == list(prbs[:17])
    for lead in (16, 24, 3):
        longer = lane.aggressor_levels(0x15, 144 + lead, lead)
        assert list(longer[lead:lead + 127]) == list(usual[lane.LEAD:lane.LEAD + 127])
    assert not np.array_equal(lane.aggressor_levels(0x15, 40, 16)[16:], usual[16:40])
    # the second of two runs goes on where the first left off
    second = lane.aggressor_levels(0x15, 80, first=64)
    assert list(second[lane.LEAD:lane.LEAD + 63]) == list(usual[lane.LEAD + 64:lane.LEAD + 127])


def test_the_deck_places_the_aggressors_by_the_lead():
    setup = {"vddq": 0.6, "vdd": 1.8}
    codes = ({"trim_up": 1, "trim_down": 2}, {"phase_code": 3})
    (run,) = lane.segments(1, lead=16)
    deck = lane.lane_deck(setup, *codes, run["sent"], lead=16)
    source = next(line for line in deck.splitlines() if line.startswith("V_agg_a "))
    # the first compared symbol meets the aggressor level that it meets with the usual lead
    level = lane.aggressor_levels(lane.AGGRESSOR_SEEDS[0], 40)[lane.LEAD]
    start = lane.TX_START + 16 * UI
    assert f"{start + 1.2 * lane.EDGE:.4e} {level * 0.6 / 3}" in source


def test_slicer_clocks_that_start_after_the_first_compared_symbol_fail():
    run = synthetic_run()
    t = run["data"]["time"]
    first = 5e-9 + lane.LEAD * UI
    for name in (0, 90, 180, 270):
        wave = run["data"][f"v(xlane.xrx.ph{name})"]
        run["data"][f"v(xlane.xrx.ph{name})"] = np.where(t < first + UI, 0.0, wave)
    with pytest.raises(lane.LaneError, match="lead is too short"):
        lane.evaluate({"vdd": 1.8, "vddq": 0.6}, [run])


def test_trim_codes_must_come_in_pairs(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(lane.Path(__file__).resolve().parents[1])
    paths = arguments(tmp_path, GOOD_HEADER, GOOD_NETLIST)
    status = lane.main(["--header", paths.header, "--netlist", paths.netlist, "--dir", paths.dir,
                        "--trim-down", "16"])
    assert status == 1
    assert "--trim-down and --trim-up go together" in capsys.readouterr().err


def test_setup_needs_the_clock_spine(tmp_path, monkeypatch):
    root = tmp_path / "root"
    (root / "design").mkdir(parents=True)
    for name in lane.LEVELS_ABOVE:
        if name != "clock_spine.sp":
            (root / "design" / name).write_text("")
    monkeypatch.chdir(root)
    with pytest.raises(lane.LaneError, match="clock_spine.sp is missing"):
        lane.read_setup(arguments(tmp_path, GOOD_HEADER, GOOD_NETLIST))


def test_cell_view_reads_the_tools_heading():
    extracted = "* The cells of bench trim\n* driver, extracted by the project\n* driver\n.subckt driver a b\n.ends\n"
    schematic = "* The cells of bench trim\n* pad\n.subckt pad a\n.ends\n* driver\n.subckt driver a b\n.ends\n"
    assert lane.cell_view(extracted, "driver") == "extracted"
    assert lane.cell_view(schematic, "driver") == "schematic"
    assert lane.cell_view(extracted.upper(), "driver") == "extracted"


def test_cell_view_of_a_missing_cell_fails():
    with pytest.raises(lane.LaneError, match="driver"):
        lane.cell_view("* pad\n.subckt pad a\n.ends\n", "driver")
