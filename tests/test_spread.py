import math
import re
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from twinagebench import spread
from twinagebench.kit import Kit
from twinagebench.corners import built_corners
from conftest import refused, resolved

CASES = Path(__file__).resolve().parent / "cases"


# variation

def test_the_committed_variation_holds_the_kit_mismatch_parameters():
    variation = spread.load_variation()
    text = (Kit().models / "sg13g2_moslv_mismatch.lib").read_text()

    def parameter(name):
        return float(re.search(rf"\.param\s+{name}\s*=\s*(\S+)", text).group(1))

    assert variation.pmos == pytest.approx(parameter("sg13g2_lv_pmos_delvto_mm") * 1e-6)
    assert variation.nmos == pytest.approx(parameter("sg13g2_lv_nmos_delvto_mm") * 1e-6)
    assert variation.length == pytest.approx(parameter("sg13g2_lv_pmos_dl_mm"))
    assert variation.length == pytest.approx(parameter("sg13g2_lv_nmos_dl_mm"))
    assert (variation.samples, variation.training) == (100, 70)


def test_two_held_out_samples_are_enough():
    assert spread.load_variation(CASES / "variation_two_held_out.toml").training == 98


@pytest.mark.parametrize("name, words", [
    ("variation_missing_length.toml", ["lacks", "length"]),
    ("variation_negative_sigma.toml", ["pmos sigma"]),
    ("variation_one_held_out.toml", ["99 training samples"]),
    ("variation_text_samples.toml", ["samples is not a count"]),
    ("variation_garbled.toml", ["not TOML"]),
    ("variation_absent.toml", ["cannot be read"]),
])
def test_a_bad_variation_file_is_refused(name, words):
    refused(lambda: spread.load_variation(CASES / name), *words)


# sigmas and draws

def test_the_threshold_sigma_follows_the_device_area():
    found = spread.sigmas(resolved("sg13g2_dlhrq_1"), spread.load_variation())

    # XP2 is 840 nm by 130 nm and XN2 550 nm by 130 nm
    assert found["XP2"][0] == pytest.approx(2.2e-3 / math.sqrt(0.84 * 0.13), rel=1e-9)
    assert found["XN2"][0] == pytest.approx(3.9e-3 / math.sqrt(0.55 * 0.13), rel=1e-9)
    assert found["XN2"][1] == pytest.approx(2e-9)


@pytest.mark.parametrize("line, words", [
    ("XP0 a b VDD VDD sg13_lv_pmos w=840.00n ng=1 m=1", ["no l"]),
    ("XP0 a b VDD VDD sg13_lv_pmos w=840.00n l=1.3.0n m=1", ["cannot read", "l=1.3.0n"]),
])
def test_a_transistor_line_without_a_readable_size_is_refused(line, words):
    refused(lambda: spread.geometry(line), *words)


def test_a_transistor_line_gives_its_size():
    found = spread.geometry("XP9 Q qint_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 ad=3.8e-13 m=2")
    assert found == pytest.approx({"w": 1.12e-6, "l": 130e-9, "m": 2.0})


@pytest.mark.parametrize("kind", ["threshold", "length"])
def test_the_drawn_offsets_follow_the_sigmas_within_their_sampling_error(kind):
    cell = resolved("sg13g2_dlhrq_1")
    variation = spread.load_variation()
    sigma = {device: pair[0 if kind == "threshold" else 1] for device, pair in spread.sigmas(cell, variation).items()}
    samples = spread.draw(cell, variation)
    scaled = numpy.array([getattr(sample, kind)[device] / sigma[device] for sample in samples for device in sigma])

    # three standard errors of the mean and of the standard deviation of unit normals
    count = len(scaled)
    assert count == 100 * 20
    assert abs(scaled.mean()) < 3 / math.sqrt(count)
    assert abs(scaled.std(ddof=1) - 1) < 3 / math.sqrt(2 * count)


def test_a_seed_gives_the_same_samples_and_another_seed_others():
    cell = resolved("sg13g2_dlhrq_1")
    variation = spread.load_variation()
    assert spread.draw(cell, variation) == spread.draw(cell, variation)
    assert spread.draw(cell, variation)[0] != spread.draw(cell, replace(variation, seed=variation.seed + 1))[0]


# sampled netlist

LINE = "XP9 Q qint_b VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1"


def test_a_length_offset_moves_only_the_length():
    assert spread.lengthened(LINE, 20e-9) == LINE.replace("l=130.00n", "l=1.500000e-07")
    assert spread.lengthened(LINE, 0.0) == LINE


def test_a_length_offset_that_leaves_no_channel_is_refused():
    refused(lambda: spread.lengthened(LINE, -130e-9), "no channel", "XP9")


def test_the_aged_instance_adds_the_shift_to_the_same_offset():
    cell = resolved("sg13g2_dlhrq_1")
    sample = spread.draw(cell, spread.load_variation())[0]
    fresh = spread.sampled_text(cell, "fresh_copy", sample)
    aged = spread.sampled_text(cell, "aged_copy", sample, {"XP2": 0.005})

    def source(text, device):
        return float(re.search(rf"^VSAMPLE_{device} \S+ \S+ DC (\S+)$", text, re.MULTILINE).group(1))

    assert fresh.startswith(".subckt fresh_copy ")
    assert source(fresh, "XP2") == pytest.approx(sample.threshold["XP2"], rel=1e-5)
    assert source(aged, "XP2") == pytest.approx(sample.threshold["XP2"] + 0.005, rel=1e-5)
    # an NMOS source runs the other way, so that a positive offset weakens it too
    assert source(fresh, "XN2") == pytest.approx(-sample.threshold["XN2"], rel=1e-5)
    assert source(aged, "XN2") == source(fresh, "XN2")
    assert len(re.findall(r"^VSAMPLE_", fresh, re.MULTILINE)) == 20


def test_a_sample_that_misses_a_transistor_is_refused():
    cell = resolved("sg13g2_dlhrq_1")
    sample = spread.draw(cell, spread.load_variation())[0]
    threshold = dict(sample.threshold)
    del threshold["XN8"]
    refused(lambda: spread.sampled_text(cell, "copy", replace(sample, threshold=threshold)), "XN8")


# deck

def test_arcs_with_the_same_input_waveforms_share_a_transient():
    kit = Kit()
    segments, stops = spread.schedule(resolved("sg13g2_dfrbp_2"), kit.header("typ"), 1.2)
    shared = {segment.arc.name: segment.transient for segment in segments}
    assert shared["CLK_to_Q"] == shared["CLK_to_Q_N"]
    assert len(stops) == 2

    segments, stops = spread.schedule(resolved("sg13g2_dlhrq_1"), kit.header("typ"), 1.2)
    assert len(stops) == len(segments) == 4


def test_the_deck_loads_each_instance_as_the_decks_require():
    kit = Kit()
    cell = resolved("sg13g2_dfrbp_2")
    header = kit.header("typ")
    job, _ = spread.sample_job(cell, spread.nominal(cell), "deck", Path("cell.sp"), built_corners()["typ"],
                               header)
    grids = cell.committed_grid()["indexes"]
    farad = header.capacitance_scale

    def load(name):
        return float(re.search(rf"^{name} \S+ 0 (\S+)$", job.deck, re.MULTILINE).group(1))

    for variant in ("FRESH", "AGED"):
        assert load(f"C{variant}_Q_Q") == pytest.approx(grids["Q"]["index_2"][2] * farad)
        assert load(f"C{variant}_Q_Q_N") == pytest.approx(grids["Q_N"]["index_2"][0] * farad)
        assert load(f"C{variant}_Q_N_Q_N") == pytest.approx(grids["Q_N"]["index_2"][2] * farad)
        assert load(f"C{variant}_Q_N_Q") == pytest.approx(grids["Q"]["index_2"][0] * farad)
    assert job.deck.count(" sg13g2_dfrbp_2_fresh\n") == 2
    assert job.deck.count(" sg13g2_dfrbp_2_aged\n") == 2


def test_the_arc_sequence_writes_the_state_before_its_first_edge():
    kit = Kit()
    cell = resolved("sg13g2_dlhrq_1")
    segments, _ = spread.schedule(cell, kit.header("typ"), 1.2)
    segment = next(segment for segment in segments if segment.arc.name == "D_to_Q")
    entries, written = spread.sequence(segment.stimulus, 1.2)

    assert set(entries[0]) == set(cell.entry.inputs)
    assert entries[written - 1]["GATE"] == 1
    assert [entry["D"] for entry in entries[written - 1:]] == [0, 1, 0]


# results

@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 1.0, 3.0]])
def test_the_worst_delay_is_the_greatest_in_any_order(values):
    assert spread.greatest(values) == 3.0


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_no_greatest_of_an_empty_or_garbled_list(values):
    refused(lambda: spread.greatest(values), "no greatest")


def test_a_missing_sample_fails_the_study():
    found = {0: {("D_to_Q", "fresh", "cell_rise"): 1e-10}, 2: {("D_to_Q", "fresh", "cell_rise"): 1e-10}}
    refused(lambda: spread.delays_of(found, [0, 1, 2], "D_to_Q", "fresh", "cell_rise"), "sample 1")


def test_a_sample_without_one_delay_fails_the_study():
    found = {0: {("D_to_Q", "fresh", "cell_rise"): 1e-10}, 1: {("D_to_Q", "aged", "cell_rise"): 1e-10}}
    refused(lambda: spread.delays_of(found, [0, 1], "D_to_Q", "fresh", "cell_rise"), "sample 1", "fresh")


def test_the_nominal_check_needs_the_nominal_sample():
    refused(lambda: spread.nominal_differences(resolved("sg13g2_dlhrq_1"), {0: {}}, Kit().header("typ")), "nominal")
