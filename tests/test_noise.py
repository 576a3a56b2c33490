import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from badger_trim import noise_post  # noqa: E402
from badger_trim.measure import MeasurementError  # noqa: E402

MOS = ".nsg13_lv_pmos"
NMOS = ".nsg13_lv_nmos"

WINDOW_NS = 50.0
GM_US = 40.0
LATCH_WINDOW_NS = 5.0
LATCH_GM_US = 2.0

# white drain-current densities in A/rtHz, as (device, {source: density})
# Power: pair 2 x 2e-24, iso gates 4 x 0.25e-24, tail 0.5e-24, so 5.5e-24 A^2/Hz in all.
PREAMP = [
    ("n.xa_p" + MOS, {"idid": 1.4142135623730951e-12, "igig": 0.0, "flicker": 0.0}),
    ("n.xa_n" + MOS, {"idid": 1.4142135623730951e-12, "igig": 0.0, "flicker": 0.0}),
    ("n.xswp.xmin" + NMOS, {"idid": 0.5e-12}),
    ("n.xswn.xmin" + NMOS, {"idid": 0.5e-12}),
    ("n.xswp.xmip" + MOS, {"idid": 0.5e-12}),
    ("n.xswn.xmip" + MOS, {"idid": 0.5e-12}),
    ("n.xa_tail" + MOS, {"idid": 0.7071067811865476e-12}),
]
PREAMP_POWER = 5.5e-24

# latch inputs: power 2 x 0.5e-24 A^2/Hz
LATCH = [
    ("n.xelip" + NMOS, {"idid": 0.7071067811865476e-12, "flicker": 0.0}),
    ("n.xelin" + NMOS, {"idid": 0.7071067811865476e-12, "flicker": 0.0}),
]
LATCH_POWER = 1e-24

LOG = {
    "integration_time_ns": WINDOW_NS,
    "latch_window_ns": LATCH_WINDOW_NS,
    "decision_level_v": 0.45,
    "preamp_gain": 10.0,
    "preamp_gm_us": GM_US,
    "latch_gm_us": LATCH_GM_US,
    "top_offset_mv": 0.3,
    "pair_vsd_v": 0.4,
    "pair_vdsat_v": 0.1,
    "latch_pair_vsd_v": 0.9,
    "latch_pair_vdsat_v": 0.3,
}

FREQUENCIES = [1e4 * 10 ** (k / 20) for k in range(161)]


def input_mv(power, window_ns, gm_us):
    """White noise through a window T: variance S/2T, over gm."""
    return 1000 * math.sqrt(power / (2e-9 * window_ns)) / (1e-6 * gm_us)


def spectrum_vectors(devices, scale=1.0):
    """Spectral-plot vectors, with a device total that is not the power sum of its sources."""
    vectors = []
    power = 0.0
    for device, sources in devices:
        rss = math.sqrt(sum(value * value for value in sources.values()))
        power += rss * rss
        vectors.append((f"onoise_{device}", 1.3 * rss))
        for source, value in sources.items():
            vectors.append((f"onoise_{device}_{source}", value))
    return [("onoise_spectrum", scale * math.sqrt(power)), ("inoise_spectrum", 1e-6)] + vectors


def spectrum_text(vectors, frequencies=FREQUENCIES):
    names = ["frequency"] + [name for name, _ in vectors]
    lines = [
        "Title: * run at tt, 1.2 v, 27 c",
        "Date: Thu Dec 24 01:17:05  2026",
        "Plotname: Noise Spectral Density Curves",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(frequencies)}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(frequencies):
        lines.append(f" {point}\t{frequency:.15e}")
        lines += [f"\t{value:.15e}" for _, value in vectors]
    return "\n".join(lines) + "\n"


def spectrum(devices=PREAMP, scale=1.0):
    return noise_post.read_spectrum(spectrum_text(spectrum_vectors(devices, scale)), "test")


def log_lines(**changes):
    figures = dict(LOG, **changes)
    return [f"{name} = {value}" for name, value in figures.items()]


def run(preamp=PREAMP, latch=LATCH, **log_changes):
    return noise_post.figures(log_lines(**log_changes), spectrum(preamp), spectrum(latch))


def test_white_noise_through_a_window_is_s_over_2t():
    density = [1e-12] * len(FREQUENCIES)
    for window in (5e-9, 50e-9):
        power = noise_post.windowed_power(FREQUENCIES, density, window)
        assert power == pytest.approx(1e-24 / (2 * window), rel=2e-3)


def test_a_longer_window_averages_more_noise():
    density = [1e-12] * len(FREQUENCIES)
    short = noise_post.windowed_power(FREQUENCIES, density, 10e-9)
    long = noise_post.windowed_power(FREQUENCIES, density, 40e-9)
    assert short / long == pytest.approx(4.0, rel=5e-3)


def test_parts_and_total_have_known_values():
    result, _ = run()
    preamp = input_mv(PREAMP_POWER, WINDOW_NS, GM_US)
    latch = input_mv(LATCH_POWER, LATCH_WINDOW_NS, LATCH_GM_US)
    assert result["preamp_noise_mv"] == pytest.approx(preamp, rel=3e-3)
    assert result["pair_noise_mv"] == pytest.approx(input_mv(4e-24, WINDOW_NS, GM_US), rel=3e-3)
    assert result["iso_gate_noise_mv"] == pytest.approx(input_mv(1e-24, WINDOW_NS, GM_US), rel=3e-3)
    assert result["latch_input_noise_mv"] == pytest.approx(latch, rel=3e-3)
    assert result["latch_noise_mv"] == pytest.approx(latch / 10, rel=3e-3)
    assert result["latch_pair_noise_mv"] == pytest.approx(latch / 10, rel=3e-3)
    assert result["noise_mv"] == pytest.approx(math.hypot(preamp, latch / 10), rel=3e-3)


def test_preamplifier_is_referred_through_gm_and_window():
    result, _ = run(preamp_gm_us=2 * GM_US, integration_time_ns=4 * WINDOW_NS)
    assert result["preamp_noise_mv"] == pytest.approx(input_mv(PREAMP_POWER, WINDOW_NS, GM_US) / 4, rel=3e-3)


def test_latch_is_referred_through_the_integrator_gain():
    high, _ = run(preamp_gain=20.0)
    low, _ = run()
    assert high["latch_noise_mv"] == pytest.approx(low["latch_noise_mv"] / 2, rel=1e-9)
    assert high["preamp_noise_mv"] == pytest.approx(low["preamp_noise_mv"], rel=1e-12)


def test_spectrum_round_trip():
    frequencies, vectors = spectrum()
    assert frequencies == pytest.approx(FREQUENCIES, rel=1e-12)
    assert vectors[0][0] == "onoise_spectrum"
    assert len(vectors[0][1]) == len(FREQUENCIES)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_contributor_comes_first_in_either_order(order):
    devices = [("n.xa" + MOS, {"idid": 0.3e-12}), ("n.xb" + MOS, {"idid": 0.5e-12})][::order]
    _, power = noise_post.windowed_noise(spectrum(devices), 50e-9, "test")
    ranked = noise_post.largest(power, gain=1.0)
    assert [device for device, _, _ in ranked] == ["xb", "xa"]
    assert ranked[0][1] == pytest.approx(1000 * math.sqrt(0.25e-24 / 100e-9), rel=3e-3)
    assert ranked[0][2] == pytest.approx(0.25 / 0.34, rel=1e-6)


def test_silent_devices_are_not_listed():
    devices = [("n.xa" + MOS, {"idid": 0.3e-12}), ("r.xc.r1", {"thermal": 0.0})]
    _, power = noise_post.windowed_noise(spectrum(devices), 50e-9, "test")
    assert [device for device, _, _ in noise_post.largest(power, gain=1.0)] == ["xa"]


def test_contributors_are_listed_per_part_and_input_referred():
    _, contributors = run()
    preamp, latch = contributors.values()
    assert preamp[0][0] in ("xa_p", "xa_n")
    assert preamp[0][1] == pytest.approx(input_mv(2e-24, WINDOW_NS, GM_US), rel=3e-3)
    assert latch[0][0] in ("xelip", "xelin")


def with_sources(devices, device, sources):
    return [(name, sources if name == device else old) for name, old in devices]


def test_missing_iso_gate_device_fails():
    preamp = [device for device in PREAMP if not device[0].startswith("n.xswn.xmip")]
    with pytest.raises(MeasurementError, match="xswn.xmip"):
        run(preamp=preamp)


def test_silent_pair_device_fails():
    preamp = with_sources(PREAMP, "n.xa_n" + MOS, {"idid": 0.0, "igig": 0.0})
    with pytest.raises(MeasurementError, match="silent"):
        run(preamp=preamp)


def test_negative_density_fails():
    preamp = with_sources(PREAMP, "n.xswp.xmin" + NMOS, {"idid": -0.5e-12})
    with pytest.raises(MeasurementError, match="negative"):
        run(preamp=preamp)


@pytest.mark.parametrize("scale", [0.9, 1.1])
def test_sources_that_miss_the_total_fail(scale):
    with pytest.raises(MeasurementError, match="sum"):
        noise_post.figures(log_lines(), spectrum(scale=scale), spectrum(LATCH))
    with pytest.raises(MeasurementError, match="sum"):
        noise_post.figures(log_lines(), spectrum(), spectrum(LATCH, scale=scale))


@pytest.mark.parametrize("changes, message", [
    ({"pair_vsd_v": 0.05}, "saturation"),
    ({"latch_pair_vsd_v": 0.2}, "saturation"),
    ({"top_offset_mv": 80.0}, "vcm"),
    ({"top_offset_mv": -80.0}, "vcm"),
    ({"preamp_gain": 0.8}, "gain"),
    ({"preamp_gm_us": 0.0}, "gm"),
    ({"latch_gm_us": -1.0}, "gm"),
    ({"integration_time_ns": 0.0}, "half clock"),
    ({"integration_time_ns": 400.0}, "half clock"),
    ({"latch_window_ns": 0.0}, "half clock"),
])
def test_a_wrong_bias_fails(changes, message):
    with pytest.raises(MeasurementError, match=message):
        run(**changes)


def test_missing_log_figure_fails():
    lines = [line for line in log_lines() if not line.startswith("integration_time_ns")]
    with pytest.raises(MeasurementError, match="integration_time_ns"):
        noise_post.figures(lines, spectrum(), spectrum(LATCH))


@pytest.mark.parametrize("damage", [
    lambda text: text.rsplit("\n", 3)[0] + "\n",
    lambda text: text.replace("\t0\tfrequency", "\t0\ttime"),
    lambda text: text.replace(" 1\t1.122018454301963e+04", " 1\t9.0e+03"),
    lambda text: text.replace("No. Points: 161", "No. Points: 1"),
    lambda text: text.replace("Values:", "Valeurs:"),
    lambda text: text.replace("\t1.414213562373095e-12", "\tnan", 1),
    lambda text: text.replace("\t4\tonoise_n.xa_p", "\t4 onoise_n.xa_p"),
])
def test_garbled_spectrum_fails(damage):
    text = spectrum_text(spectrum_vectors(PREAMP))
    assert damage(text) != text
    with pytest.raises(MeasurementError):
        noise_post.read_spectrum(damage(text), "test")


def test_empty_spectrum_fails():
    with pytest.raises(MeasurementError):
        noise_post.read_spectrum("", "test")


def write_run(folder, latch=True):
    (folder / "run.log").write_text("\n".join(log_lines()) + "\n")
    (folder / noise_post.PREAMP_RAW).write_text(spectrum_text(spectrum_vectors(PREAMP)))
    if latch:
        (folder / noise_post.LATCH_RAW).write_text(spectrum_text(spectrum_vectors(LATCH)))


def test_main_prints_the_figures(tmp_path, capsys):
    write_run(tmp_path)
    assert noise_post.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "\nnoise_mv = " in out
    assert "xa_tail" in out


def test_main_fails_on_a_missing_raw_file(tmp_path, capsys):
    write_run(tmp_path, latch=False)
    assert noise_post.main([str(tmp_path)]) == 1
    assert "noise_mv" not in capsys.readouterr().out


# device copies in the benches and the product devices they stand for: the noise decks' stage
# copies of the comparator, and the offset deck's copies of the sample_switch's iso gate
STAGE_COPIES = {
    "benches/comparator_noise.sp": ("spice/comparator.spice", {
        "xa_tail": "xmt", "xa_cutp": "xmcp", "xa_cutn": "xmcn", "xa_p": "xmp", "xa_n": "xmn", "xa_np": "xmnp",
        "xa_nn": "xmnn", "xelip": "xlip", "xelin": "xlin"}),
    "benches/comparator_noise_transient.sp": ("spice/comparator.spice", {
        "xq_tail": "xmt", "xq_cutp": "xmcp", "xq_cutn": "xmcn", "xq_p": "xmp", "xq_n": "xmn", "xr_lip": "xlip"}),
    "benches/comparator_offset.sp": ("spice/sample_switch.spice", {
        "xmin_p": "xmin", "xmin_n": "xmin", "xmip_p": "xmip", "xmip_n": "xmip"}),
}


def device_sizes(text):
    """Model and size of every device line, by instance name."""
    sizes = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][:1] in ("x", "X") and fields[5].startswith("sg13_"):
            sizes[fields[0]] = fields[5:]
    return sizes


@pytest.mark.parametrize("deck", sorted(STAGE_COPIES))
def test_stage_copies_are_sized_as_the_product(deck):
    cell, devices = STAGE_COPIES[deck]
    product = device_sizes((ROOT / cell).read_text())
    copies = device_sizes((ROOT / deck).read_text())
    for copy, device in devices.items():
        assert copies[copy] == product[device], f"{deck}: {copy} differs from {device} of {cell}"


def test_a_resized_iso_copy_is_caught():
    product = device_sizes((ROOT / "spice/sample_switch.spice").read_text())
    lines = (ROOT / "benches/comparator_offset.sp").read_text().splitlines()
    resized = [re.sub(r"\bw=\S+", "w=9u", line) if line.startswith("xmin_n ") else line for line in lines]
    copies = device_sizes("\n".join(resized))
    assert copies["xmin_n"] != product["xmin"]
    assert copies["xmin_p"] == product["xmin"]
