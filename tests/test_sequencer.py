import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "sequencer_cosim.sp"
IMAGE = ROOT / "build" / "rtl" / "sequencer.vvp"
LINK_SOURCE = "$ROOT/build/rtl/sequencer.vvp"

CLOCK_US = 2.0
TOLERANCE_US = 0.5
COSIM_FAULTS = (
    "Unable to open input file",
    "syntax error",
    "mismatched XSPICE/co-simulator",
    "Error",
    "fatal",
)


class DeckFailure(Exception):
    pass


def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value or not Path(value, "sky130A").is_dir():
        pytest.fail("PDK_ROOT does not name a sky130A installation")
    return value


@pytest.fixture(scope="module")
def image():
    subprocess.run(["make", "-f", "mk/sequencer.mk", "sequencer"], cwd=ROOT, check=True)
    return IMAGE


def run_deck(folder, image_path):
    text = DECK.read_text()
    if LINK_SOURCE not in text:
        raise DeckFailure("deck does not link the RTL image")
    text = text.replace(LINK_SOURCE, str(image_path))
    text = text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", pdk_root())
    deck = folder / "deck.sp"
    deck.write_text(text)

    # a missing image can leave ngspice waiting in the cosim thread
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired as error:
        raise DeckFailure("ngspice timed out") from error
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise DeckFailure(f"ngspice exited with {result.returncode}")
    for fault in COSIM_FAULTS:
        if fault in log:
            raise DeckFailure(f"ngspice reported: {fault}")

    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE):
        figures[name] = float(value)
    return figures


@pytest.fixture(scope="module")
def figures(image, tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("sequencer"), image)


def figure(figures, name):
    if name not in figures:
        raise DeckFailure(f"{name} was not printed")
    return figures[name]


def test_enable_times(figures):
    pd_us = figure(figures, "pd_us")
    en_us = [figure(figures, f"en{k}_us") for k in range(8)]

    assert pd_us < en_us[0] <= pd_us + 4 * CLOCK_US
    assert figure(figures, "run_us") == pytest.approx(en_us[0] + CLOCK_US / 2, abs=TOLERANCE_US)
    assert figure(figures, "run_skip_us") == pytest.approx(en_us[0] + CLOCK_US, abs=TOLERANCE_US)
    assert figure(figures, "run_again_us") == pytest.approx(en_us[0] + 3 * CLOCK_US / 2, abs=TOLERANCE_US)
    assert en_us[1] - en_us[0] == pytest.approx(4 * CLOCK_US, abs=TOLERANCE_US)
    for k in range(2, 8):
        assert en_us[k] - en_us[k - 1] == pytest.approx(4 * CLOCK_US, abs=TOLERANCE_US)
    assert figure(figures, "done_us") == pytest.approx(en_us[7], abs=TOLERANCE_US)


def test_reset_outputs(figures):
    vdd = 1.8

    assert figure(figures, "disch_reset_v") > 0.9 * vdd
    assert figure(figures, "en_reset_v") < 0.1 * vdd
    assert figure(figures, "disch_fall_us") == pytest.approx(figure(figures, "pd_us"), abs=0.1)
    assert figure(figures, "disch_released_v") < 0.1 * vdd
    assert figure(figures, "por_max_v") < 0.1 * vdd


def test_okb_stops_and_restarts(figures):
    okb_us = figure(figures, "okb_us")
    okb_fall_us = figure(figures, "okb_fall_us")

    assert figure(figures, "done_us") < okb_us
    assert okb_us < figure(figures, "run_stop_us") < okb_us + 0.1
    assert okb_us < figure(figures, "done_stop_us") < okb_us + 0.1
    assert okb_fall_us - 0.1 < figure(figures, "pre_restart_us") < okb_fall_us + 0.1
    assert figure(figures, "run_restart_us") > figure(figures, "pre_restart_us") + CLOCK_US
    assert figure(figures, "disch_stop_v") < 0.1 * 1.8


def test_garbled_image_fails(image, tmp_path):
    garbled = tmp_path / "garbled.vvp"
    lines = image.read_text().splitlines(keepends=True)
    garbled.write_text("".join(lines[: len(lines) // 2]) + "not a vvp statement\n")

    with pytest.raises(DeckFailure):
        run_deck(tmp_path, garbled)


def test_missing_image_fails(image, tmp_path):
    with pytest.raises(DeckFailure):
        run_deck(tmp_path, tmp_path / "absent.vvp")
