import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from badger_trim import noise_post  # noqa: E402
from badger_trim.measure import MeasurementError  # noqa: E402

MOS = ".nsg13_lv_pmos"
NMOS = ".nsg13_lv_nmos"

# (device as ngspice names it, its sources in V rms at the output)
# Power: pair 8e-6, iso gate 0.36e-6, loads 0.32e-6, hold resistors 0.32e-6, so 3 mV in all.
PREAMP = [
    ("n.x1.xmp" + MOS, {"idid": 1.2e-3, "igig": 1.6e-3, "flicker": 0.0}),
    ("n.x1.xmn" + MOS, {"idid": 1.2e-3, "igig": 1.6e-3, "flicker": 0.0}),
    ("n.xswp.xmin" + NMOS, {"idid": 0.3e-3}),
    ("n.xswn.xmin" + NMOS, {"idid": 0.3e-3}),
    ("n.xswp.xmip" + MOS, {"idid": 0.3e-3}),
    ("n.xswn.xmip" + MOS, {"idid": 0.3e-3}),
    ("n.x1.xrlp.nr1", {"body thermal noise": 0.4e-3, "body 1/f noise": 0.0}),
    ("n.x1.xrln.nr1", {"body thermal noise": 0.4e-3, "body 1/f noise": 0.0}),
    ("rholdp", {"thermal": 0.4e-3}),
    ("rholdn", {"thermal": 0.4e-3}),
]

# power 4e-6, so 2 mV
LATCH = [
    ("n.xesip" + MOS, {"idid": 1.2e-3}),
    ("n.xesin" + MOS, {"idid": 1.2e-3}),
    ("n.xesrxp" + NMOS, {"idid": 0.6e-3}),
    ("n.xesrxn" + NMOS, {"idid": 0.6e-3}),
    ("n.xescp" + MOS, {"idid": 0.4e-3}),
    ("n.xescn" + MOS, {"idid": 0.4e-3}),
    ("n.xesrop" + NMOS, {"idid": 0.2e-3}),
    ("n.xesron" + NMOS, {"idid": 0.2e-3}),
]

LOG = {
    "preamp_gain": 10.0,
    "latch_gain": 0.5,
    "top_offset_mv": 0.3,
    "latch_pair_vsd_v": 0.9,
    "latch_pair_vdsat_v": 0.3,
}


def entries(devices, total=None):
    """Integrated-plot vectors as ngspice writes them, with a device total that is not the power sum."""
    result = []
    power = 0.0
    for device, sources in devices:
        rss = math.sqrt(sum(value * value for value in sources.values()))
        power += rss * rss
        result.append((f"onoise_total_{device}", 1.3 * rss))
        result.append((f"inoise_total_{device}", 7.0 * rss))
        for source, value in sources.items():
            result.append((f"onoise_total_{device}_{source}", value))
        if "flicker" in sources:
            result.append((f"onoise_total_{device}_flicker", 0.0))
    result.insert(0, ("onoise_total", math.sqrt(power) if total is None else total))
    result.insert(0, ("inoise_total", 1.0))
    return result


def raw_text(vectors):
    lines = [
        "Title: * run at tt, 1.2 v, 27 c",
        "Date: Thu Dec 24 01:17:05  2026",
        "Plotname: Integrated Noise",
        "Flags: real",
        f"No. Variables: {len(vectors)}",
        "No. Points: 1",
        "Variables:",
    ]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, (name, _) in enumerate(vectors)]
    lines.append("Values:")
    for index, (_, value) in enumerate(vectors):
        lines.append(f" 0\t{value:.15e}" if index == 0 else f"\t{value:.15e}")
    return "\n".join(lines) + "\n"


def log_lines(**changes):
    figures = dict(LOG, **changes)
    return [f"{name} = {value}" for name, value in figures.items()]


def run(preamp=PREAMP, latch=LATCH, **log_changes):
    return noise_post.figures(log_lines(**log_changes), entries(preamp), entries(latch))


def test_parts_and_total_have_known_values():
    result, _ = run()
    assert result["preamp_noise_mv"] == pytest.approx(0.3, rel=1e-9)
    assert result["iso_gate_noise_mv"] == pytest.approx(0.06, rel=1e-9)
    assert result["load_noise_mv"] == pytest.approx(math.sqrt(0.32e-6) * 100, rel=1e-9)
    assert result["latch_input_noise_mv"] == pytest.approx(4.0, rel=1e-9)
    assert result["latch_noise_mv"] == pytest.approx(0.4, rel=1e-9)
    assert result["noise_mv"] == pytest.approx(0.5, rel=1e-9)


def test_latch_is_referred_through_the_preamplifier_gain():
    result, _ = run(preamp_gain=20.0)
    assert result["preamp_noise_mv"] == pytest.approx(0.15, rel=1e-9)
    assert result["latch_noise_mv"] == pytest.approx(0.2, rel=1e-9)
    assert result["noise_mv"] == pytest.approx(0.25, rel=1e-9)


def test_raw_file_round_trip_keeps_names_with_spaces_and_duplicates():
    vectors = entries(PREAMP)
    read = noise_post.read_raw(raw_text(vectors), "test")
    assert [name for name, _ in read] == [name for name, _ in vectors]
    assert [value for _, value in read] == pytest.approx([value for _, value in vectors], rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_contributor_comes_first_in_either_order(order):
    devices = [("n.xa" + MOS, {"idid": 0.3e-3}), ("n.xb" + MOS, {"idid": 0.5e-3})][::order]
    _, power = noise_post.output_noise(entries(devices), "test")
    ranked = noise_post.largest(power, gain=1.0)
    assert [device for device, _, _ in ranked] == ["xb", "xa"]
    assert ranked[0][1] == pytest.approx(0.5, rel=1e-9)
    assert ranked[0][2] == pytest.approx(0.25 / 0.34, rel=1e-9)


def test_contributors_are_listed_per_part_and_input_referred():
    _, contributors = run()
    preamp, latch = contributors.values()
    assert preamp[0][0] in ("x1.xmp", "x1.xmn")
    assert preamp[0][1] == pytest.approx(0.2, rel=1e-9)
    assert latch[0][1] == pytest.approx(1.2e-3 / 0.5 / 10 * 1000, rel=1e-9)


def with_sources(devices, device, sources):
    return [(name, sources if name == device else old) for name, old in devices]


def test_negative_iso_gate_noise_fails():
    preamp = with_sources(PREAMP, "n.xswp.xmin" + NMOS, {"idid": -0.3e-3})
    with pytest.raises(MeasurementError, match="negative"):
        noise_post.figures(log_lines(), entries(preamp, total=3e-3), entries(LATCH))


def test_missing_iso_gate_device_fails():
    preamp = [device for device in PREAMP if not device[0].startswith("n.xswn.xmip")]
    with pytest.raises(MeasurementError, match="xswn.xmip"):
        run(preamp=preamp)


def test_silent_rhigh_load_fails():
    preamp = with_sources(PREAMP, "n.x1.xrlp.nr1", {"body thermal noise": 0.0, "body 1/f noise": 0.0})
    with pytest.raises(MeasurementError, match="silent"):
        run(preamp=preamp)


def test_sources_that_miss_the_total_fail():
    with pytest.raises(MeasurementError, match="sum"):
        noise_post.figures(log_lines(), entries(PREAMP, total=2.5e-3), entries(LATCH))


@pytest.mark.parametrize("changes, message", [
    ({"latch_pair_vsd_v": 0.2}, "saturation"),
    ({"top_offset_mv": 80.0}, "vcm"),
    ({"top_offset_mv": -80.0}, "vcm"),
    ({"preamp_gain": 0.8}, "gain"),
    ({"latch_gain": 0.0}, "gain"),
])
def test_a_wrong_bias_fails(changes, message):
    with pytest.raises(MeasurementError, match=message):
        run(**changes)


def test_missing_log_figure_fails():
    lines = [line for line in log_lines() if not line.startswith("latch_gain")]
    with pytest.raises(MeasurementError, match="latch_gain"):
        noise_post.figures(lines, entries(PREAMP), entries(LATCH))


@pytest.mark.parametrize("damage", [
    lambda text: text.rsplit("\n", 3)[0] + "\n",
    lambda text: text.replace("No. Points: 1", "No. Points: 141"),
    lambda text: text.replace("Values:", "Valeurs:"),
    lambda text: text.replace("\t1.200000000000000e-03", "\tnan", 1),
    lambda text: "",
])
def test_garbled_raw_file_fails(damage):
    with pytest.raises(MeasurementError):
        noise_post.read_raw(damage(raw_text(entries(PREAMP))), "test")


def write_run(folder, latch=True):
    (folder / "run.log").write_text("\n".join(log_lines()) + "\n")
    (folder / noise_post.PREAMP_RAW).write_text(raw_text(entries(PREAMP)))
    if latch:
        (folder / noise_post.LATCH_RAW).write_text(raw_text(entries(LATCH)))


def test_main_prints_the_figures(tmp_path, capsys):
    write_run(tmp_path)
    assert noise_post.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "noise_mv = 0.5\n" in out
    assert "x1.xrlp" in out


def test_main_fails_on_a_missing_raw_file(tmp_path, capsys):
    write_run(tmp_path, latch=False)
    assert noise_post.main([str(tmp_path)]) == 1
    assert "noise_mv" not in capsys.readouterr().out
