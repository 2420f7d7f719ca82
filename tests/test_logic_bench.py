# Logic bench helpers

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import deck  # noqa: E402
import logic  # noqa: E402
import logic_cases  # noqa: E402

PERIOD = deck.REF_PERIOD


def small_table():
    return {"f0": 3.2e9, "band": 12, "fine": 472, "fine_gain": 1.3e-4, "fine_curve": 0.0,
            "band_period": 0.04}


def series(c0=0.0, first=0.0):
    return {"c0": c0, "cos": [0.0] * 8, "sin": [first] + [0.0] * 7}


def model_table():
    """A table with every key the cases and the deck read, shaped as the bench measures it."""
    return dict(small_table(), vdd=0.7, supply_gain=0.66, swing=1.4, vcm=0.18,
                polarity=[1] * 6, response_a=series(0.002, -0.01),
                response_ab=series(0.004, -0.02), curve={"width_ps": 34.0},
                timing={"pulse_centre": 55e-12, "decision": 9e-12})


def test_gap_window_drops_whole_cycles():
    points = deck.gap_window([(10, 5)])
    times = [t for t, _ in points]
    assert times == sorted(times)
    begin = deck.START + 9.8 * PERIOD
    end = deck.START + 14.8 * PERIOD
    assert points[1] == pytest.approx((begin, 1.0))
    assert points[2] == pytest.approx((begin + 10e-12, 0.0))
    assert points[4] == pytest.approx((end + 10e-12, 1.0))


def test_gap_window_refuses_overlaps_and_empty_gaps():
    with pytest.raises(deck.ModelError):
        deck.gap_window([(10, 5), (12, 2)])
    with pytest.raises(deck.ModelError):
        deck.gap_window([(10, 0)])


def test_gap_lines_gate_every_source():
    sources = ["Vref ref 0 PULSE(0 0.7 1n 20p 20p 1.2n 2.5n)",
               "Vstrobe strobe 0 PULSE(0 1 1n 0.2p 0.2p 100p 2.5n)"]
    lines = deck.gap_lines(sources, [(3, 2)])
    assert lines[0].startswith("Vref_on ref_on 0 PWL(")
    assert "Vref ref_free 0 PULSE" in lines[1]
    assert lines[2] == "Bref_gap ref 0 V = V(ref_free) * V(ref_on)"
    assert "Vstrobe strobe_free 0 PULSE" in lines[3]


def test_unpack_flags_reads_each_bit():
    packed = [0, 2**deck.FLAGS.index("locked") + 2**deck.FLAGS.index("sel0")]
    flags = deck.unpack_flags(packed)
    assert list(flags["locked"]) == [0, 1]
    assert list(flags["sel0"]) == [0, 1]
    assert list(flags["gate"]) == [0, 0]


def test_settled_skips_ramps_that_pass_whole_numbers():
    # a level of 12 met for one point while two bits ramp from 8 to 5
    values = [8, 8, 7.3, 12, 5.5, 5, 5]
    assert list(logic_cases.settled(values)) == [8, 8, 8, 8, 8, 8, 5]


def test_half_edges_alternate():
    time_points = np.linspace(0, 1e-9, 101)
    phase = 3.2e9 * time_points + 0.1
    times, rising = logic_cases.half_edges(time_points, phase)
    assert times[0] == pytest.approx(0.4 / 3.2e9)
    assert not rising[0]
    assert np.all(rising[1:] != rising[:-1])
    assert np.diff(times) == pytest.approx(np.full(times.size - 1, 1 / 6.4e9))


def test_half_edges_refuse_a_phase_that_falls():
    with pytest.raises(ValueError):
        logic_cases.half_edges([0, 1, 2], [0.0, 0.6, 0.5])


def test_intervals_and_output_pulses():
    time_points = np.arange(10.0)
    spans = logic_cases.intervals(time_points, [0, 1, 1, 1, 0, 0, 1, 1, 1, 1])
    assert spans == [(1.0, 4.0), (6.0, np.inf)]

    # mux passes whole pulses from the first rise in a span to the next fall after it
    edges = np.array([1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 6.5, 7.0, 7.2, 7.5, 8.0])
    rising = np.arange(edges.size) % 2 == 1
    widths = logic_cases.output_pulses(edges, rising, spans)
    assert widths == pytest.approx([0.5] * 5 + [0.2, 0.3, 0.5])


def test_crossing_at_rounds_to_quarters():
    assert logic_cases.crossing_at(10.06) == 0
    assert logic_cases.crossing_at(3.31) == 1
    assert logic_cases.crossing_at(0.56) == 2
    assert logic_cases.crossing_at(7.81) == 3
    assert logic_cases.crossing_at(0.97) == 0


def test_codes_for_lands_on_the_target():
    table = small_table()
    for target in (2.4e9, 2.9e9, 3.2e9, 4.0e9):
        band, fine = logic_cases.codes_for(table, target)
        assert abs(logic_cases.ring_hz(table, band, fine) / target - 1) < 1e-4
    with pytest.raises(ValueError):
        logic_cases.codes_for(table, 50e9)


def test_preset_phase_lands_on_the_target():
    table = dict(small_table(), timing={"pulse_centre": 57e-12, "decision": -5e-12})
    phase0 = logic_cases.preset_phase0(table, 10, 12, 472, 0.31)
    assert 0 <= phase0 < 1
    decision = logic_cases.decision_time(table, 16)
    band_at = logic_cases.edge_time(11) + logic_cases.BRIDGE_DELAY
    fine_at = logic_cases.edge_time(12) + logic_cases.BRIDGE_DELAY
    phase = phase0 + logic_cases.ring_hz(table, 32, 512) * band_at \
        + logic_cases.ring_hz(table, 12, 512) * (fine_at - band_at) \
        + 3.2e9 * (decision - fine_at)
    assert phase % 1 == pytest.approx(0.31)


def test_writes_fall_on_reference_edges():
    writes = logic_cases.writes_for([(1, 29), (4, 2)])
    assert [logic_cases.cycle_of(when) for when, _, _ in writes] == [4, 6]
    assert [(address, data) for _, address, data in writes] == [(1, 29), (4, 2)]


def test_band_line_passes_between_both_ends():
    print("band line of the model through the fastest and slowest band")
    table = dict(small_table(), fine_curve=-1e-8)
    fast = 3.2e9 * (1 + 1.3e-4 * 551 - 1e-8 * 551**2) / (1 - 0.039 * 12)
    slow = 3.2e9 * (1 - 1.3e-4 * 472 - 1e-8 * 472**2) / (1 + 0.041 * 51)
    slope, slopes = logic.band_line(table, [(0, 1023, fast), (63, 0, slow)])
    assert slopes == pytest.approx([0.039, 0.041])
    assert slope == pytest.approx(0.040)


def test_band_ends_reach_furthest():
    print("band ends at the fine code that reaches furthest")
    assert logic.BAND_ENDS == ((0, 1023), (63, 0))


def write_raw(path, names, rows, flags="real"):
    header = ["Title: test", "Date: now", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{n}\t{name}\tvoltage" for n, name in enumerate(names)]
    body = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_read_raw_takes_the_named_vectors(tmp_path):
    path = tmp_path / "case.raw"
    write_raw(path, ["time", "v(ph)", "v(flags)"], [[0, 0.5, 0], [1e-9, 3.7, 64], [2e-9, 6.9, 64]])
    data = deck.read_raw(path, ["v(flags)", "v(ph)"], 2e-9)
    assert list(data["time"]) == [0, 1e-9, 2e-9]
    assert list(data["v(ph)"]) == [0.5, 3.7, 6.9]
    assert list(data["v(flags)"]) == [0, 64, 64]


def test_read_raw_refuses_short_or_partial_runs(tmp_path):
    path = tmp_path / "case.raw"
    write_raw(path, ["time", "v(ph)"], [[0, 0.5], [1e-9, 3.7]])
    with pytest.raises(deck.ModelError):
        deck.read_raw(path, ["v(ph)"], 2e-9)
    with pytest.raises(deck.ModelError):
        deck.read_raw(path, ["v(codes)"], 1e-9)
    path.write_bytes(path.read_bytes()[:-5])
    with pytest.raises(deck.ModelError):
        deck.read_raw(path, ["v(ph)"], 1e-9)


def ctrl_run(**options):
    run = {"name": "case", "logic": "ctrl", "cycles": 20, "phase0": 0.0,
           "writes": logic_cases.writes_for([(logic_cases.CONTROL, logic_cases.START)]),
           "output_select": True, "max_step": 100e-12, "program": "ctrl_model.vvp"}
    run.update(options)
    return run


def test_ctrl_options_change_only_the_logic_model_and_the_output():
    table = model_table()
    plain, _, _ = deck.loop_deck(table, ctrl_run())
    fast, probes, _ = deck.loop_deck(table, ctrl_run(raw=True, program="/run/ctrl_model.so"))
    assert 'simulation="ivlng" sim_args=["ctrl_model.vvp"]' in plain
    assert "wrdata case.txt" in plain and "filetype" not in plain
    assert '.model ctrl_logic d_cosim simulation="/run/ctrl_model.so" delay=1e-12' in fast
    assert "write case.raw " + " ".join(probes) in fast and "wrdata" not in fast
    assert circuit(fast) == circuit(plain)


def circuit(text):
    return [line for line in text.split(".tran")[0].splitlines() if "d_cosim" not in line]


def test_cold_starts_use_the_short_windows_where_they_can():
    table = model_table()
    windows = {}
    for case in logic_cases.all_cases(table):
        written = [data for _, address, data in case["writes"] if address == logic_cases.WINDOW]
        windows[case["name"]] = written[-1] if written else 0
    assert windows["slow_ring"] == 0
    assert windows["cold_25"] == 2
    for name in ("cold_29", "cold_39", "quarter_failure", "supply_step", "supply_step_loss",
                 "reference_loss", "both_pairs", "broken_prediction"):
        assert windows[name] == 3


def route_waves(routes, change_at=0.5 * PERIOD + 10e-12, cycles=12):
    """Waves of a ring at 29/4 whose crossing steps by one a cycle from 0, with the gate on and
    the enables of cycle k set change_at after edge k - 1 (the first cycle's from the start).

    routes: (en0, en3) of every cycle.
    """
    table = model_table()
    edges = deck.START + PERIOD * np.arange(cycles)
    decision = table["timing"]["pulse_centre"] + table["timing"]["decision"]
    time_points = np.arange(0.0, edges[-1] + PERIOD, 5e-12)
    phase = 2.9e9 * (time_points - deck.START - decision) + 10.0
    levels = {"v(en0)": np.zeros(time_points.size), "v(en3)": np.zeros(time_points.size)}
    for cycle, route in enumerate(routes):
        begin = 0.0 if cycle == 0 else edges[cycle - 1] + change_at
        for probe, level in zip(("v(en0)", "v(en3)"), route):
            levels[probe][time_points >= begin] = level
    data = {"time": time_points, "v(ph)": phase, "v(gate)": np.ones(time_points.size), **levels}
    return logic_cases.Waves(data, None, edges), table


ROUTED = [(1, 0), (0, 1)] * 6


def test_pulses_read_the_pairs_and_crossings_of_every_pulse():
    waves, table = route_waves(ROUTED)
    cycles, pairs, held, crossings = logic_cases.pulses(waves, table)
    assert list(cycles) == list(range(12))
    assert [tuple(int(level) for level in pair) for pair in pairs] == ROUTED
    assert list(crossings) == [0, 1, 2, 3] * 3
    assert np.all(held)


def test_routed_form_needs_one_alternating_pair_named_by_the_crossing():
    crossings = np.array([0, 1, 2, 3, 0, 1])
    routed = np.array(ROUTED[:6], dtype=bool)
    assert logic_cases.form_misses(routed, crossings, logic_cases.ROUTED).size == 0

    # swapped pairs, a repeat and both pairs each break it
    assert list(logic_cases.form_misses(routed[:, ::-1], crossings, logic_cases.ROUTED)) \
        == list(range(6))
    repeated = routed.copy()
    repeated[3] = (True, False)
    assert list(logic_cases.form_misses(repeated, crossings, logic_cases.ROUTED)) == [3, 4]
    both = routed.copy()
    both[4] = (True, True)
    assert list(logic_cases.form_misses(both, crossings, logic_cases.ROUTED)) == [4]


def test_both_and_alone_forms():
    crossings = np.array([0, 1, 2, 3])
    pairs = np.array([(1, 1), (1, 1), (1, 0), (0, 1)], dtype=bool)
    assert list(logic_cases.form_misses(pairs, crossings, logic_cases.BOTH)) == [2, 3]
    assert list(logic_cases.form_misses(pairs, crossings, logic_cases.ALONE)) == [0, 1, 3]


def test_enable_edges_pass_only_while_ref_is_low():
    waves, table = route_waves(ROUTED)
    record = logic_cases.Record("low")
    logic_cases.check_enable_edges(waves, record, table)
    assert record.missed == [] and record.passed == 2

    # a change just after the edge, before the pulse, is caught by the reference level alone
    waves, table = route_waves(ROUTED, change_at=PERIOD + 10e-12)
    record = logic_cases.Record("high")
    logic_cases.check_enable_edges(waves, record, table)
    assert len(record.missed) == 1 and "with ref high" in record.missed[0]

    # a change inside the pulse cuts it
    waves, table = route_waves(ROUTED, change_at=PERIOD + table["timing"]["pulse_centre"])
    record = logic_cases.Record("cut")
    logic_cases.check_enable_edges(waves, record, table)
    assert len(record.missed) == 2 and "inside the pulses" in record.missed[1]


def test_enable_edges_fail_without_any_change():
    waves, table = route_waves([(0, 0)] * 12)
    record = logic_cases.Record("none")
    logic_cases.check_enable_edges(waves, record, table)
    assert len(record.missed) == 1 and "0 of 0" in record.missed[0]


def test_capture_routes_count_the_pulses_on_both_pairs():
    routes = [(1, 1)] * 6 + ROUTED[:6]
    waves, table = route_waves(routes)
    record = logic_cases.Record("capture")
    logic_cases.check_capture_routes(waves, record, table)
    assert record.missed == []

    # too short a capture, and a pulse on the wrong pair after it
    short = [(1, 1)] * 2 + [(1, 0), (0, 1)] * 5
    wrong = [(1, 1)] * 6 + [(1, 0), (0, 1), (1, 0), (1, 0), (1, 0), (0, 1)]
    for routes, count in ((short, 1), (wrong, 1)):
        waves, table = route_waves(routes)
        record = logic_cases.Record("capture")
        logic_cases.check_capture_routes(waves, record, table)
        assert len(record.missed) == count
    waves, table = route_waves(routes)
    record = logic_cases.Record("both")
    logic_cases.check_capture_routes(waves, record, table, both=True)
    assert len(record.missed) == 1


def test_fallback_band_skips_a_quarter_lock_on_a_cycle_of_pair_a():
    waves, _ = route_waves(ROUTED)
    locked = (waves.time > deck.START + 8.5 * PERIOD).astype(float)
    waves.data.update({"v(locked)": locked, "v(band)": np.full(waves.time.size, 15.0)})
    assert logic_cases.fallback_band(waves) is None
    waves, _ = route_waves([(1, 0)] * 12)
    waves.data.update({"v(locked)": locked, "v(band)": np.full(waves.time.size, 16.0)})
    assert logic_cases.fallback_band(waves) == 16


def test_hold_codes_read_each_code_on_its_own_edge():
    print("hold codes read after a quarter failure and a reference loss")
    cycles, gap = 40, 30
    edges = deck.START + PERIOD * np.arange(cycles)
    time_points = np.arange(0.0, edges[-1] + PERIOD, 50e-12)

    # every edge sets the fine code to 100 plus its cycle, 55 ps late through the bridges
    cycle = np.floor((time_points - deck.START - 55e-12) / PERIOD)
    fine = 100 + np.clip(cycle, 0, gap - 1)
    lost_at = edges[gap - 1] + 10.3 * PERIOD
    fine[time_points > lost_at] = 7

    def level(*spans):
        wave = np.zeros(time_points.size)
        for begin, end in spans:
            wave[(time_points > edges[begin] + 55e-12) & (time_points < end)] = 1.0
        return wave

    data = {"time": time_points, "v(fine)": fine,
            "v(gate)": level((5, edges[8]), (10, edges[14]), (16, lost_at)),
            "v(quarter_failed)": level((14, np.inf)),
            "v(locked)": level((7, edges[8]), (20, np.inf)),
            "v(ref_lost)": (time_points > lost_at).astype(float)}
    waves = logic_cases.Waves(data, None, edges[:gap])
    codes = logic_cases.hold_codes(waves, gap)
    assert codes["search"] == 104 - logic_cases.START_OFFSET
    assert codes["quarter_search"] == 109 - logic_cases.START_OFFSET
    assert codes["relock"] == 120
    assert codes["loss"] == 129
    assert codes["held"] == 7


SEQ_LINES = """  localparam logic [3:0] INJECT_CYCLES = 4'd4;
  // Injection starts above the searched code
  localparam logic [9:0] START_OFFSET = 10'd13;
"""


def test_localparam_reads_the_start_offset_of_the_sequencer():
    print("start offset read from the sequencer's localparam")
    assert logic_cases.localparam(SEQ_LINES, "START_OFFSET") == 13
    assert logic_cases.localparam(SEQ_LINES, "INJECT_CYCLES") == 4
    assert logic_cases.START_OFFSET == logic_cases.localparam(
        (ROOT / "rtl/seq.sv").read_text(), "START_OFFSET")


def test_localparam_refuses_a_missing_or_garbled_line():
    print("missing, repeated and garbled localparams raise")
    missing = SEQ_LINES.replace("START_OFFSET", "START_SHIFT")
    commented = SEQ_LINES.replace("  localparam logic [9:0] START",
                                  "  // localparam logic [9:0] START")
    repeated = SEQ_LINES + "  localparam logic [9:0] START_OFFSET = 10'd14;\n"
    for text in (missing, commented, repeated):
        with pytest.raises(ValueError, match="definitions"):
            logic_cases.localparam(text, "START_OFFSET")
    for value in ("10'h0d", "10'd1 3", "10'd", "START + 1", "10'd1024"):
        garbled = SEQ_LINES.replace("10'd13", value)
        with pytest.raises(ValueError, match="START_OFFSET"):
            logic_cases.localparam(garbled, "START_OFFSET")


def search_waves():
    """Two searches, each ending in a rise of the gate: the first with every band and both fine
    ends met and the output stopped, the second with one fine end and the output released."""
    time_points = np.arange(0.0, 100e-9, 0.5e-9)

    def steps(levels, start=0.0):
        wave = np.full(time_points.size, float(start))
        for begin, level in levels:
            wave[time_points >= begin * 1e-9] = level
        return wave

    band = steps([(5, 16), (10, 24), (15, 20), (20, 22), (25, 23), (55, 48), (60, 40),
                  (65, 44), (70, 46), (75, 45)], 32)
    fine = steps([(26, 1023), (27, 0), (28, 600), (76, 1023), (77, 700)], 512)
    data = {"time": time_points, "v(band)": band, "v(fine)": fine,
            "v(gate)": steps([(30, 1), (50, 0), (80, 1)]),
            "v(sel0)": steps([(60, 1), (62, 0)]), "v(sel1)": np.zeros(time_points.size)}
    return logic_cases.Waves(data, None, deck.START + PERIOD * np.arange(40))


def test_searches_read_each_span_before_a_gate_rise():
    print("searches read from the gate's fall before each of its rises")
    first, second = logic_cases.searches(search_waves())
    assert first["at"] == pytest.approx(30e-9) and second["at"] == pytest.approx(80e-9)
    assert (first["band"], first["bands"], first["fine_ends"], first["stopped"]) \
        == (23, 6, True, True)
    assert (second["band"], second["bands"], second["fine_ends"], second["stopped"]) \
        == (45, 6, False, False)


def test_own_search_needs_a_band_that_covers_its_target():
    print("each ratio's band must cover its target over the fine range")
    table = small_table()
    search = {"at": 30e-9, "band": 12, "bands": 6, "fine_ends": True, "stopped": True}
    low, high = logic_cases.fine_span(table, 12)
    assert low == pytest.approx(3.2e9 * (1 - 1.3e-4 * 472))
    assert high == pytest.approx(3.2e9 * (1 + 1.3e-4 * 551))

    record = logic_cases.Record("covered")
    logic_cases.check_own_search(record, table, search, 32, "fallback")
    assert record.missed == [] and record.passed == 4

    # a band too fast for the target, a short search and no search at all
    record = logic_cases.Record("missed")
    logic_cases.check_own_search(record, table, search, 29, "quarter")
    assert len(record.missed) == 1 and "quarter band 12" in record.missed[0]
    record = logic_cases.Record("short")
    logic_cases.check_own_search(record, table, dict(search, bands=1, stopped=False), 32,
                                 "quarter")
    assert len(record.missed) == 2
    record = logic_cases.Record("none")
    logic_cases.check_own_search(record, table, None, 32, "quarter")
    assert record.missed == ["no quarter search"]
