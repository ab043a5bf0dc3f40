# ==============================================================================
# test_characterise.py : fits and files of the model's characterisation
# ==============================================================================

import math
import re

import numpy as np
import pytest

from pathlib import Path

from measure import characterise as ch
from measure import model_sim
from measure.waveform import MeasurementError, read_table
from measurement_run import write_columns

CASES  = Path(__file__).resolve().parent / "cases"

CLOCK  = ch.CLOCK
SUPPLY = 1.2
EDGE   = 50e-12

PEDESTAL = [0.0145, 0.0339, -0.0037, -0.0288]
TAU      = [1.13e-9, -0.82e-9, -0.13e-9]
DROOP    = [-430.0, -1440.0, 14900.0]
UNITS    = {9: 240, 8: 128, 7: 64, 6: 32, 5: 16, 4: 16, 3: 8, 2: 4, 1: 2, 0: 1}
STEPS    = {group: 0.93e-3 * units * (1 + 0.003 * group) for group, units in UNITS.items()}
SETTLING = 0.8e-9
LEAD     = {"p": 0.0014, "n": 0.0019}
LAG      = {"p": 0.0021, "n": 0.0025}
STEPPED  = {"p": {1.0: 2.41e3, 0.965: 1.69e3}, "n": {1.0: 2.49e3, 0.965: 1.76e3}}
BUFFER   = 85e-12
BUMP     = 0.02


def edge(time, start, low, high):
    return low + (high - low) * np.clip((time - start) / EDGE, 0.0, 1.0)


# ------------------------------------------------------------------ polynomial fits

def test_cubic_recovered():
    x = np.linspace(-0.24, 0.24, 7)
    y = np.polynomial.polynomial.polyval(x, PEDESTAL)
    assert ch.fit_polynomial(x, y, 3) == pytest.approx(PEDESTAL, rel=1e-6, abs=1e-12)


def test_tracking_delay_recovered_and_signed():
    x = np.repeat([-0.16, 0.0, 0.16], 2)
    slope = np.tile([3.5e6, -3.5e6], 3)
    error = -np.polynomial.polynomial.polyval(x, TAU) * slope
    assert ch.fit_tracking_delay(x, slope, error) == pytest.approx(TAU, rel=1e-6)

    # a plate that leads its input gives a negative delay
    assert ch.fit_tracking_delay(x, slope, -error)[0] == pytest.approx(-TAU[0], rel=1e-6)


def test_fit_needs_enough_levels():
    with pytest.raises(MeasurementError):
        ch.fit_polynomial([0.1, 0.1, 0.2, 0.2], [1, 2, 3, 4], 3)
    with pytest.raises(MeasurementError):
        ch.fit_tracking_delay([0.0, 0.0], [3.5e6, -3.5e6], [1e-3, -1e-3])


def test_fit_refuses_garbled_values():
    with pytest.raises(MeasurementError):
        ch.fit_polynomial([0.0, 0.1, 0.2, 0.3], [1.0, float("nan"), 3.0, 4.0], 2)
    with pytest.raises(MeasurementError):
        ch.fit_polynomial(["a", "b", "c"], [1, 2, 3], 1)
    with pytest.raises(MeasurementError):
        ch.fit_polynomial([0.0, 0.1, 0.2], [1.0, 2.0], 1)
    with pytest.raises(MeasurementError):
        ch.fit_tracking_delay([-0.1, 0.0, 0.1], [3.5e6, 10.0, -3.5e6], [1e-3, 0.0, -1e-3])


# ------------------------------------------------------------------ decks and printed figures

DECK = "a bench\n.param hold = 0.8\n.param fstop = 1g\nvsrc a 0 {hold}\n"


def test_render_sets_parameters_and_includes():
    text = ch.render(DECK, "/run/header.spice", "/run/cells.spice", {"hold": 0.777})
    lines = text.splitlines()
    assert lines[:3] == ["a bench", ".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param hold = 0.777" in lines
    assert ".param fstop = 1g" in lines


def test_render_refuses_missing_parameter_and_title():
    with pytest.raises(MeasurementError):
        ch.render(DECK, "h", "n", {"vdiff": 0.001})
    with pytest.raises(MeasurementError):
        ch.render("* no title\n.param hold = 1\n", "h", "n")


ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("deck", [ch.PLATES_DECK, ch.COMPARATOR_DECK])
def test_decks_track_for_three_periods(deck):
    text = (ROOT / deck).read_text()
    assert re.findall(r"^\.param\s+track\s*=\s*(\S+)\s*$", text, re.MULTILINE) == ["{3*period}"]
    assert len(re.findall(r"\btrack\b", text)) >= 3


def test_plates_deck_tracks_with_its_parameter():
    text = (ROOT / ch.PLATES_DECK).read_text()
    assert "pulse(0 {vdd} {start} {edge} {edge} {track - edge} {frame})" in text
    # 11 comparator clocks in each kick frame, ten groups a side
    assert text.count("{period} 11)") == 4
    for side in "pn":
        for group in range(10):
            assert f"xdrv_{side}{group}  dac{side}{group}  bot{side}{group}" in text


def test_plates_deck_clocks_every_kick_frame():
    # one comparator clock source of 11 pulses for each kick frame, starting
    # half a period after that frame's sampling edge, with the comparator on
    # the plates throughout
    text = (ROOT / ch.PLATES_DECK).read_text()
    starts = dict(re.findall(r"^\.param (\w+) = \{start \+ (\d+)\*frame \+ track\}$", text, re.MULTILINE))
    clocked = re.findall(r"pulse\(0 \{vdd\} \{(\w+) \+ 0\.5\*period\}.*\{period\} 11\)", text)
    frames = sorted(int(starts[name]) for name in clocked)
    assert frames == sorted(frame for side in "pn" for frame in ch.KICK_FRAMES[side])
    assert "xcmp       top_p  top_n  comp_clk" in text


def test_environment_must_name_header_and_netlist(monkeypatch):
    for name, value in (("SIGNOFF_HEADER", "/run/header.spice"), ("SIGNOFF_NETLIST", "/run/cells.spice"),
                        ("SIGNOFF_VREF", "0.5"), ("SIGNOFF_TEMP", "-40"), ("SIGNOFF_CORNER", "ss_cold")):
        monkeypatch.setenv(name, value)
    assert ch.environment()["temperature"] == -40.0
    monkeypatch.setenv("SIGNOFF_TEMP", "cold")
    with pytest.raises(MeasurementError):
        ch.environment()
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(MeasurementError):
        ch.environment()


def test_echoed_figures():
    output = "noise\noffset_high = 4.49219E-04\nplate_capacitance_p = 1.16566E-12\n"
    assert ch.echoed(output, "offset_high") == pytest.approx(4.49219e-4)
    with pytest.raises(MeasurementError):
        ch.echoed(output, "offset_low")
    with pytest.raises(MeasurementError):
        ch.echoed("offset_high = \n", "offset_high")
    with pytest.raises(MeasurementError):
        ch.echoed("offset_high = 1e-3\noffset_high = 2e-3\n", "offset_high")


# ------------------------------------------------------------------ parameter file

def full_parameters():
    values = {name: 1e-3 * (index + 1) for index, name in enumerate(ch.PARAMETER_NAMES)}
    for index in range(4):
        values[f"delay_input_{index}"] = 10.0 ** (index - 3)
    return values


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    values = full_parameters()
    ch.write_parameters(path, values, "measure/characterise.py, corner tt, nominal devices")
    assert path.read_text().startswith("# measure/characterise.py, corner tt")
    assert ch.read_parameters(path) == pytest.approx(values)


def test_parameter_file_missing_name_fails(tmp_path):
    values = full_parameters()
    del values["settle_n_4"]
    with pytest.raises(MeasurementError):
        ch.write_parameters(tmp_path / "parameters.txt", values, "test")

    path = tmp_path / "read.txt"
    ch.write_parameters(path, full_parameters(), "test")
    path.write_text("".join(line for line in path.read_text().splitlines(True)
                            if not line.startswith("noise_low")))
    with pytest.raises(MeasurementError):
        ch.read_parameters(path)


@pytest.mark.parametrize("line", ["offset_low 1e-3 2e-3\n", "offset_low one\n",
                                  "offset_lowe 1e-3\n", "vref 0.5\n", "noise_high nan\n"])
def test_parameter_file_garbled_fails(tmp_path, line):
    path = tmp_path / "parameters.txt"
    ch.write_parameters(path, full_parameters(), "test")
    path.write_text(path.read_text() + line)
    with pytest.raises(MeasurementError):
        ch.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        ch.read_parameters(tmp_path / "none.txt")


def test_model_reads_the_written_file(tmp_path):
    # the example file's values through the writer: the model must take every
    # name and give the ideal codes
    values = {}
    for line in (CASES / "model_params.txt").read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and not line.startswith("#"):
            values[fields[0]] = float(fields[1])
    path = tmp_path / "parameters.txt"
    ch.write_parameters(path, values, "measure/characterise.py, corner tt, nominal devices")
    binary = model_sim.compile_model(tmp_path / "model")
    codes = model_sim.run_dc(binary, tmp_path, path, [-0.3337, 0.0004, 0.4996])
    assert codes == [170, 512, 1023]


# ------------------------------------------------------------------ comparator waveforms

FIRST = 1e-9


def write_with_first_stage(path, time, clock, outp, outn, ck, stage, latch):
    """The comparator's outputs with one first-stage waveform on both sides."""
    write_columns(path, {"time": time, "v(clk)": clock, "v(outp)": outp, "v(outn)": outn,
                         "v(vdd)": np.full_like(time, SUPPLY), "v(xdut.ck)": ck,
                         "v(xdut.stage1_p)": stage, "v(xdut.stage1_n)": stage,
                         "v(xdut.latch_p)": latch, "v(xdut.latch_n)": latch})


def comparator_table(path, slower_positive):
    """Nine clock edges, a preset and eight timed flips with known delays."""
    time = np.arange(0, FIRST + 8 * CLOCK + 6e-9, 10e-12)
    clock = np.zeros_like(time)
    for index in range(9):
        rise = FIRST + index * CLOCK
        clock += edge(time, rise - EDGE / 2, 0, SUPPLY) - edge(time, rise + CLOCK / 2, 0, SUPPLY)

    delays = {}
    for index, overdrive in enumerate(ch.DELAY_INPUTS, start=1):
        base = 1.7e-9 - 0.15e-9 * math.log(abs(overdrive) / 1e-3)
        extra = 0.1e-9 if (overdrive > 0) == slower_positive else 0.0
        delays[index] = base + extra

    outp = np.zeros_like(time)
    outn = np.full_like(time, SUPPLY)
    state = -1
    for index in range(1, 9):
        result = 1 if ch.DELAY_INPUTS[index - 1] > 0 else -1
        cross = FIRST + index * CLOCK + delays[index]
        rising, falling = (outp, outn) if result > 0 else (outn, outp)
        after = time >= cross - EDGE / 2
        rising[after] = edge(time[after], cross - EDGE / 2, 0.0, SUPPLY)
        falling[after] = edge(time[after], cross - EDGE / 2 - 0.1e-9, SUPPLY, 0.0)
        state = result

    # first-stage integration of the first timed decision: tail on at +0.15 ns,
    # the second stage leaves ground (0.12 V) at +0.75 ns
    start = FIRST + CLOCK
    tail = start + 0.15e-9
    ck = edge(time, tail - EDGE / 2, 0, SUPPLY) * (time < start + CLOCK / 2)
    ramp = np.clip((time - tail) / 0.6e-9, 0, None)
    write_with_first_stage(path, time, clock, outp, outn, ck,
                           stage=SUPPLY - np.minimum(ramp, 1) * 0.6, latch=ramp * 0.12)
    return delays


@pytest.mark.parametrize("slower_positive", [True, False])
def test_comparator_delay_takes_slower_polarity(tmp_path, slower_positive):
    path = tmp_path / "comparator.txt"
    delays = comparator_table(path, slower_positive)
    found, (integration, hold) = ch.comparator_delays(read_table(str(path)))
    assert sorted(found) == [0.001, 0.003, 0.01, 0.03]
    for index, magnitude in enumerate(sorted(found)):
        slower = max(delays[2 * index + 1], delays[2 * index + 2])
        assert found[magnitude] == pytest.approx(slower, abs=5e-12)
    assert found[0.001] > found[0.03]
    assert integration == pytest.approx(0.6e-9, abs=20e-12)
    assert hold == pytest.approx(SUPPLY - 0.3, abs=0.02)


def first_table(path, delay, flip=True):
    """A preset edge and, a tracking window and a period later, one timed flip."""
    time = np.arange(0, FIRST + 4 * CLOCK + 6e-9, 10e-12)
    clock = np.zeros_like(time)
    for rise in (FIRST, FIRST + 4 * CLOCK):
        clock += edge(time, rise - EDGE / 2, 0, SUPPLY) - edge(time, rise + CLOCK / 2, 0, SUPPLY)
    outp = np.zeros_like(time)
    outn = np.full_like(time, SUPPLY)
    if flip:
        cross = FIRST + 4 * CLOCK + delay
        after = time >= cross - EDGE / 2
        outp[after] = edge(time[after], cross - EDGE / 2, 0.0, SUPPLY)
        outn[after] = edge(time[after], cross - EDGE / 2 - 0.1e-9, SUPPLY, 0.0)

    # tail on at +0.1 ns, the second stage leaves ground (0.12 V) at +0.36 ns
    start = FIRST + 4 * CLOCK
    tail = start + 0.1e-9
    ck = edge(time, tail - EDGE / 2, 0, SUPPLY) * (time < start + CLOCK / 2)
    ramp = np.clip((time - tail) / 0.26e-9, 0, None)
    write_with_first_stage(path, time, clock, outp, outn, ck,
                           stage=SUPPLY - np.minimum(ramp, 1) * 0.8, latch=ramp * 0.12)


def test_first_decision_recovered(tmp_path):
    path = tmp_path / "first.txt"
    first_table(path, 1.13e-9)
    delay, (integration, hold) = ch.first_decision(read_table(str(path)))
    assert delay == pytest.approx(1.13e-9, abs=5e-12)
    assert integration == pytest.approx(0.26e-9, abs=20e-12)
    assert hold == pytest.approx(SUPPLY - 0.4, abs=0.02)


def test_first_decision_without_flip_fails(tmp_path):
    path = tmp_path / "first.txt"
    first_table(path, 1.13e-9, flip=False)
    with pytest.raises(MeasurementError):
        ch.first_decision(read_table(str(path)))

    # the delay run's nine edges are not the first-decision run
    path = tmp_path / "comparator.txt"
    comparator_table(path, True)
    with pytest.raises(MeasurementError):
        ch.first_decision(read_table(str(path)))


def test_comparator_missing_edge_fails(tmp_path):
    path = tmp_path / "comparator.txt"
    comparator_table(path, True)
    table = read_table(str(path))
    table["v(clk)"] = np.where(table["time"] > FIRST + 7.5 * CLOCK, 0.0, table["v(clk)"])
    with pytest.raises(MeasurementError):
        ch.comparator_delays(table)


# ------------------------------------------------------------------ plates waveforms

START = 2e-9
FRAME = 14 * CLOCK
LEVELS = [0, -0.24, 0.24, -0.16, 0.16, -0.08, 0.08, 0, -0.16, -0.16, 0, 0, 0.16, 0.16]
SLOPES = [0] * 8 + [3.5e6, -3.5e6] * 3


def kick_levels(swap=False):
    """Stepping side and its level in each kick frame, the other side at the mirror."""
    high, peak = (0.965, 1.0) if swap else (1.0, 0.965)
    return {16: ("p", high), 17: ("n", high), 18: ("p", peak), 19: ("n", peak)}


def ramp(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0.0, 1.0)


def plates_table(path, leave_out=None, overstep=0.0, swap=False, change=None, slow_drive=None):
    """Sampler frames and group steps with known pedestal, delay, droop, steps and kickback.

    slow_drive, a rise time, makes each driver input of the step frames rise
    that slowly about its half-supply instant, and the plate lift by BUMP
    while it rises, as a heavily loaded driver input does.
    """
    frames = ch.FRAMES
    time = np.arange(0, START + (frames - 1) * FRAME + 14 * CLOCK, 0.1e-9)
    drive = np.zeros_like(time)
    clock = np.zeros_like(time)
    buffered = np.zeros_like(time)
    columns = {"time": time}
    instants = [START + frame * FRAME + 3 * CLOCK for frame in range(frames)]
    for frame in [frame for side in "pn" for frame in ch.KICK_FRAMES[side]]:
        for decision in range(11):
            rise = instants[frame] + (decision + 0.5) * CLOCK
            clock += edge(time, rise - EDGE / 2, 0, SUPPLY) - edge(time, rise + CLOCK / 2, 0, SUPPLY)
            buffered += (edge(time, rise - BUFFER - EDGE / 2, 0, SUPPLY)
                         - edge(time, rise - BUFFER + CLOCK / 2, 0, SUPPLY))
    columns["v(comp_clk)"] = clock
    columns["v(cclk_in)"] = buffered
    kicks = kick_levels(swap)
    for frame in range(frames):
        rise = START + frame * FRAME
        drive += edge(time, rise, 0, SUPPLY) - edge(time, instants[frame] - EDGE / 2, 0, SUPPLY)
    columns["v(sample_in)"] = drive
    columns["v(smp)"] = drive
    columns["v(vdd)"] = np.full_like(time, SUPPLY)

    for side, sign in (("p", 1), ("n", -1)):
        source = np.full_like(time, 0.75)
        plate = np.full_like(time, 0.75)
        for frame in range(frames):
            begin, instant = START + frame * FRAME, instants[frame]
            inside = (time >= begin) & (time < begin + FRAME)
            if frame < 14:
                level, slope = 0.75 + sign * LEVELS[frame], sign * SLOPES[frame]
            elif frame < 16:
                level, slope = 1.0, 0.0
            else:
                stepping, high = kicks[frame]
                level, slope = (high if side == stepping else 1.5 - high), 0.0
            source[inside] = level + slope * (time[inside] - instant)
            x = level - 0.75
            held = (level + np.polynomial.polynomial.polyval(x, PEDESTAL)
                    - np.polynomial.polynomial.polyval(x, TAU) * slope)
            hold = inside & (time >= instant)
            plate[inside] = source[inside]
            plate[hold] = held + np.polynomial.polynomial.polyval(x, DROOP) * (time[hold] - instant)
            if frame in kicks and kicks[frame][0] == side:
                # the still droop runs to the first step, the stepped rate after it
                first = instant + CLOCK
                moved = hold & (time >= first)
                rate = STEPPED[side][level] if change is None else change(STEPPED[side][level])
                plate[moved] = (held + np.polynomial.polynomial.polyval(x, DROOP) * CLOCK
                                + rate * (time[moved] - first))
            if frame == ch.STEP_FRAMES[side]:
                for group in ch.GROUPS:
                    switched = instant + (10 - group) * CLOCK
                    after = hold & (time >= switched)
                    plate[after] -= STEPS[group] * (1 - np.exp(-(time[after] - switched) / SETTLING))
                    if slow_drive:
                        rising = ramp(time, switched - slow_drive / 2, slow_drive / 2, 0, BUMP)
                        falling = ramp(time, switched, slow_drive / 2, BUMP, 0)
                        plate += np.where(time < switched, rising, falling)
            # the stepping plate falls by its step and its lead share of
            # that fall, the other plate by its lag share, both settled by
            # the next decision as in the deck
            if frame in kicks:
                stepping, high = kicks[frame]
                for group in ch.GROUPS if high == 1.0 else (9, 8, 7):
                    switched = instant + (10 - group) * CLOCK
                    after = hold & (time >= switched)
                    fall = STEPS[group] / (1 - LEAD[stepping])
                    share = (1 + overstep) * fall if side == stepping else LAG[side] * fall
                    plate[after] -= share * (1 - np.exp(-(time[after] - switched) / (SETTLING / 4)))
        columns[f"v(src_{side})"] = source
        columns[f"v(top_{side})"] = plate
        for group in range(10):
            columns[f"v(dac{side}{group})"] = np.zeros_like(time)
            for frame in (ch.STEP_FRAMES[side],) + ch.KICK_FRAMES[side]:
                if frame in kicks and kicks[frame][1] != 1.0 and group < 7:
                    continue
                switched = instants[frame] + (10 - group) * CLOCK
                if slow_drive and frame == ch.STEP_FRAMES[side]:
                    rise = ramp(time, switched - slow_drive / 2, slow_drive, 0, SUPPLY)
                else:
                    rise = edge(time, switched - EDGE / 2, 0, SUPPLY)
                columns[f"v(dac{side}{group})"] += (rise - edge(time, instants[frame] + 11 * CLOCK, 0, SUPPLY))
    if leave_out:
        del columns[leave_out]
    write_columns(path, columns)


@pytest.fixture(scope="module")
def plates(tmp_path_factory):
    path = tmp_path_factory.mktemp("plates") / "plates.txt"
    plates_table(path)
    return read_table(str(path))


@pytest.mark.parametrize("side", ["p", "n"])
def test_sampler_terms_recovered(plates, side):
    held, tau, droop = ch.sampler_fits(ch.held_samples(plates, side))
    assert held == pytest.approx(PEDESTAL, rel=0.02, abs=2e-5)
    assert tau == pytest.approx(TAU, rel=0.05, abs=2e-12)
    assert droop == pytest.approx(DROOP, rel=0.02, abs=5.0)


@pytest.mark.parametrize("side", ["p", "n"])
def test_group_steps_and_residuals_recovered(plates, side):
    steps, settles = ch.group_steps(plates, side)
    assert sorted(steps) == list(range(10))
    for group in ch.GROUPS:
        assert steps[group] == pytest.approx(STEPS[group], rel=1e-3)
    # the two 16-unit groups differ by 0.3 %, so a swap of b5 and b4 shows
    assert steps[5] > steps[4]
    left = STEPS[9] * math.exp(-(ch.DECISION - EDGE / 2) / SETTLING)
    assert settles[9] == pytest.approx(left, rel=0.15)
    assert settles[9] > settles[5] > 0


@pytest.mark.parametrize("side", ["p", "n"])
def test_group_steps_with_slow_driver_inputs(tmp_path, side):
    # the plate lifts by 20 mV while each driver input rises over 2 ns,
    # which a window ending 0.6 ns before half supply would take in
    path = tmp_path / "plates.txt"
    plates_table(path, slow_drive=2e-9)
    steps = ch.group_steps(read_table(str(path)), side)[0]
    for group in ch.GROUPS:
        assert steps[group] == pytest.approx(STEPS[group], rel=1e-3)


def test_group_steps_need_the_start_of_each_rise(plates):
    # a driver input that already sits at a fifth of the supply when its
    # frame begins has no start of rise inside the frame
    table = dict(plates)
    begin = ch.frame_edges(table)[ch.STEP_FRAMES["p"]]
    lifted = np.where(table["time"] > begin - 1e-9, 0.2 * SUPPLY, 0.0)
    table["v(dacp3)"] = np.maximum(table["v(dacp3)"], lifted)
    with pytest.raises(MeasurementError):
        ch.group_steps(table, "p")


def kickback_terms(table):
    steps, droops = {}, {}
    for side in "pn":
        droops[side] = ch.sampler_fits(ch.held_samples(table, side))[2]
        steps[side] = ch.group_steps(table, side)[0]
    return {side: ch.kickback(table, side, steps, droops) for side in "pn"}


def test_kickback_recovered(plates):
    # The lead carries the group steps' own error, which is 8e-5 of a step
    # with this slow settling, hence the looser bound.
    terms = kickback_terms(plates)
    assert terms["p"][0] == pytest.approx(LEAD["p"], abs=1e-4)
    assert terms["p"][1] == pytest.approx(LAG["n"], rel=0.01)
    assert terms["n"][0] == pytest.approx(LEAD["n"], abs=1e-4)
    assert terms["n"][1] == pytest.approx(LAG["p"], rel=0.01)


def test_kickback_needs_higher_plate_and_clock(tmp_path):
    # steps 2.6 times too large take the stepping plate below the other
    path = tmp_path / "overstep.txt"
    plates_table(path, overstep=1.6)
    with pytest.raises(MeasurementError):
        kickback_terms(read_table(str(path)))

    path = tmp_path / "unclocked.txt"
    plates_table(path, leave_out="v(comp_clk)")
    with pytest.raises(MeasurementError):
        kickback_terms(read_table(str(path)))


# ------------------------------------------------------------------ droop of a stepped plate

def stepped_rates(table, side):
    return {round(sample["x"] + 0.75, 3): sample["rate"] for sample in kickback_terms(table)[side][2]}


@pytest.mark.parametrize("side", ["p", "n"])
def test_stepped_droop_recovered(plates, side):
    assert stepped_rates(plates, side) == pytest.approx(STEPPED[side], rel=0.02)
    mean = 0.5 * (STEPPED[side][1.0] + STEPPED[side][0.965])
    assert ch.stepped_droop(kickback_terms(plates)[side][2]) == pytest.approx(mean, rel=0.02)


@pytest.mark.parametrize("change", [lambda rate: 2 * rate, lambda rate: -rate])
def test_stepped_droop_catches_factor_and_sign(tmp_path, change):
    path = tmp_path / "plates.txt"
    plates_table(path, change=change)
    table = read_table(str(path))
    found = stepped_rates(table, "p")
    assert found == pytest.approx({level: change(rate) for level, rate in STEPPED["p"].items()}, rel=0.02)
    # the lead is fitted beside the rates and stays put
    assert kickback_terms(table)["p"][0] == pytest.approx(LEAD["p"], abs=1e-4)


def test_stepped_droop_in_either_order(tmp_path):
    path = tmp_path / "swapped.txt"
    plates_table(path, swap=True)
    table = read_table(str(path))
    for side in "pn":
        samples = kickback_terms(table)[side][2]
        # the frame at 0.965 V now comes first
        assert [round(sample["x"] + 0.75, 3) for sample in samples] == [0.965, 1.0]
        assert stepped_rates(table, side) == pytest.approx(STEPPED[side], rel=0.02)


def test_stepped_droop_needs_two_levels():
    with pytest.raises(MeasurementError):
        ch.stepped_droop([{"x": 0.25, "rate": 2e3}])
    with pytest.raises(MeasurementError):
        ch.stepped_droop([{"x": 0.25, "rate": 2e3}, {"x": 0.25, "rate": 1e3}])
    with pytest.raises(MeasurementError):
        ch.stepped_droop([{"x": 0.25, "rate": 2e3}, {"x": 0.215, "rate": float("nan")}])


def test_stepped_droop_missing_frame_fails(plates):
    # the last kick frame is never sampled
    table = dict(plates)
    table["v(sample_in)"] = np.where(table["time"] > START + 18.5 * FRAME, SUPPLY, table["v(sample_in)"])
    with pytest.raises(MeasurementError):
        kickback_terms(table)


# Each case overwrites one vector over a window, in periods from the start of
# a frame: decision 4 of frame 18 left out, the stepping side's input below
# the other one, a plate reading that is not a number, the other side's b7
# stepping, and b8 left out of the p frame at 1.0 V while b7 steps.
KICK_DAMAGE = {
    "missing_decision":   ("v(comp_clk)", 18, 7.25, 8.25, 0.0),
    "input_below":        ("v(src_p)",    19, 0.0, 14.0, 1.0),
    "plate_not_a_number": ("v(top_p)",    18, 8.0, 9.0, float("nan")),
    "other_side_steps":   ("v(dacn7)",    18, 6.0, 14.0, SUPPLY),
    "group_skipped":      ("v(dacp8)",    16, 0.0, 14.0, 0.0),
}


@pytest.mark.parametrize("case", KICK_DAMAGE)
def test_damaged_kick_frame_fails(plates, case):
    name, frame, first, last, value = KICK_DAMAGE[case]
    table = dict(plates)
    begin = START + frame * FRAME
    inside = (table["time"] > begin + first * CLOCK) & (table["time"] < begin + last * CLOCK)
    table[name] = np.where(inside, value, table[name])
    with pytest.raises(MeasurementError):
        kickback_terms(table)


def test_droop_by_last_decision():
    values = {f"droop_{side}_{order}": 0.0 for side in "pn" for order in range(3)}
    values.update({"droop_p_0": -4e3, "droop_n_0": 3e3, "droop_step_p": 2e3, "droop_step_n": 0.0})
    # p: -4 mV/us for a period, then +2 mV/us for 9.5 periods; n: +3 mV/us for 10.5 periods
    expected = (-4e3 * CLOCK + 2e3 * 9.5 * CLOCK) - 3e3 * 10.5 * CLOCK
    assert ch.droop_by_last_decision(values, 1.0) == pytest.approx(expected, rel=1e-9)
    still = -4e3 * 10.5 * CLOCK - 3e3 * 10.5 * CLOCK
    assert ch.droop_by_last_decision(values, 1.0, stepped=False) == pytest.approx(still, rel=1e-9)
    # the level enters through the still polynomials, n taken at the mirror
    values.update({"droop_p_1": 1e4, "droop_n_1": 2e4})
    moved = (-4e3 + 1e4 * 0.25) * CLOCK + 2e3 * 9.5 * CLOCK - (3e3 - 2e4 * 0.25) * 10.5 * CLOCK
    assert ch.droop_by_last_decision(values, 1.0) == pytest.approx(moved, rel=1e-9)


# ------------------------------------------------------------------ comparator clock

TIMING = """* Generated by flow/run.py (make flow, 2026-12-26); do not edit.
.model routed_sample d_buffer rise_delay=0.8897n fall_delay=0.8895n
.model routed_comp_clk d_buffer rise_delay=0.4163n fall_delay=0.4204n
.model routed_dacp9 d_buffer rise_delay=0.8956n fall_delay=0.8792n
"""


def test_routed_clock_delay_is_the_rise():
    assert ch.routed_clock_delay(TIMING) == pytest.approx(0.4163e-9, rel=1e-9)


@pytest.mark.parametrize("text", [
    TIMING.replace("routed_comp_clk", "routed_clk"),
    TIMING + ".model routed_comp_clk d_buffer rise_delay=0.5n fall_delay=0.5n\n",
    TIMING.replace("rise_delay=0.4163n", "rise_delay=0.41x3n"),
    TIMING.replace("rise_delay=0.4163n", "rise_delay=9.4163n"),
    ""])
def test_routed_clock_delay_garbled_fails(text):
    with pytest.raises(MeasurementError):
        ch.routed_clock_delay(text)


def test_project_timing_include_is_read():
    delay = ch.routed_clock_delay((ROOT / ch.TIMING_INCLUDE).read_text())
    assert 0.1e-9 < delay < 1e-9


def test_clock_buffer_delay_recovered(plates):
    # the 50 ps edges fall between the 0.1 ns time steps, hence the bound
    assert ch.clock_buffer_delay(plates) == pytest.approx(BUFFER, abs=5e-12)


def test_clock_buffer_missing_edge_fails(plates):
    table = dict(plates)
    inside = (table["time"] > START + 17 * FRAME + 5 * CLOCK) & (table["time"] < START + 17 * FRAME + 6 * CLOCK)
    table["v(cclk_in)"] = np.where(inside, 0.0, table["v(cclk_in)"])
    with pytest.raises(MeasurementError):
        ch.clock_buffer_delay(table)
    table = dict(plates)
    del table["v(cclk_in)"]
    with pytest.raises(MeasurementError):
        ch.clock_buffer_delay(table)


def test_plates_missing_vector_fails(tmp_path):
    path = tmp_path / "plates.txt"
    plates_table(path, leave_out="v(dacn3)")
    table = read_table(str(path))
    ch.group_steps(table, "p")
    with pytest.raises(MeasurementError):
        ch.group_steps(table, "n")


def test_plates_missing_frame_fails(plates):
    table = dict(plates)
    table["v(sample_in)"] = np.where(table["time"] > START + 15 * FRAME, SUPPLY, table["v(sample_in)"])
    with pytest.raises(MeasurementError):
        ch.held_samples(table, "p")
