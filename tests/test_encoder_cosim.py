"""kd_encoder in ngspice under d_cosim: latency from CLKD, bubble correction and reset."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kradroop.waves import bits_to_code, falling_edges, read_wrdata, rising_edges

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "encoder_cosim.sp"
WRAPPER = ROOT / "spice" / "kd_encoder_cosim.spice"

# ngspice lines that mean the encoder did not run, or ran on garbage
TROUBLE = re.compile(r"error|fatal|unable to open|cannot open|mismatched|failed|interrupted|too small", re.I)

# Codes after each of the deck's 15 CLKD edges, from its thermometer vectors
DECK_CODES = [0, 0, 3, 5, 3, 7, 1, 4, 7, 0, 6, 1, 7, 0, 7]

BUBBLES = {0b0001011: 3, 0b0010111: 4, 0b1111101: 7, 0b0000010: 1}

READ_AFTER_EDGE = 0.5e-9
SETTLED_WITHIN = 0.2e-9


def majority_code(therm):
    """Ones left in a 7-bit thermometer once each bit takes the majority of itself and its neighbours."""
    bits = [1] + [(therm >> k) & 1 for k in range(7)] + [0]
    return sum(bits[k] + bits[k + 1] + bits[k + 2] >= 2 for k in range(7))


def expected_codes(edges, therm, time, rstn, half):
    """Codes after each edge from a two-register pipeline with an asynchronous clear."""
    sampled = code = 0
    codes, previous = [], -np.inf
    for edge, vector in zip(edges, therm):
        window = (time > previous) & (time <= edge)
        if np.any(rstn[window] < half):
            sampled = code = 0
        if np.interp(edge, time, rstn) > half:
            sampled, code = vector, majority_code(sampled)
        codes.append(code)
        previous = edge
    return codes


@pytest.fixture(scope="module")
def model():
    for tool in ("make", "iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    done = subprocess.run(["make", "-f", "rtl/encoder.mk", "encoder"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, f"encoder model did not build:\n{done.stdout}{done.stderr}"
    vvp = ROOT / "build" / "rtl" / "kd_encoder.vvp"
    assert vvp.is_file(), f"{vvp} was not built"
    return vvp


def run_deck(folder, model, vdd):
    """Run the case deck in folder at supply vdd and return its waveforms."""
    # ngspice lowercases the d_cosim path, so the model is linked into the run folder under a
    # lowercase name and the wrapper names that link, as signoff does with $ROOT paths.
    (folder / model.name).symlink_to(model)
    wrapper, count = re.subn(rf"\$ROOT/build/rtl/{model.name}", f"./{model.name}", WRAPPER.read_text())
    assert count == 1, f"{WRAPPER} names the model in an unexpected way"
    (folder / WRAPPER.name).write_text(wrapper)

    deck, count = re.subn(r"(?m)^\.param vdd=1\.8$", f".param vdd={vdd}", DECK.read_text())
    assert count == 1, "the case deck sets no .param vdd=1.8"
    deck = deck.replace(f"$ROOT/spice/{WRAPPER.name}", WRAPPER.name)
    assert "$ROOT" not in deck
    (folder / DECK.name).write_text(deck)

    done = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    trouble = [line for line in log.splitlines() if TROUBLE.search(line)]
    assert done.returncode == 0 and not trouble, f"ngspice failed in {folder}:\n" + "\n".join(trouble or log.splitlines()[-20:])
    return read_wrdata(folder / "encoder_cosim.txt")


def test_majority_code_known_answers():
    for ones in range(8):
        assert majority_code((1 << ones) - 1) == ones
    for therm, code in BUBBLES.items():
        assert majority_code(therm) == code
    assert majority_code(0b1000000) == 0
    assert majority_code(0b0111101) == 6


@pytest.mark.parametrize("vdd", [1.8, 1.62, 1.98])
def test_encoder_cosim(model, tmp_path, vdd):
    wave = run_deck(tmp_path, model, vdd)
    half = vdd / 2
    time = wave["time"]
    edges = rising_edges(time, wave["v(clkd)"], half)
    assert len(edges) == len(DECK_CODES), f"expected {len(DECK_CODES)} CLKD edges, found {len(edges)}"

    therm_bits = [wave[f"v(therm{k})"] for k in range(1, 8)]
    code_bits = [wave[f"v(code{k})"] for k in range(3)]
    therm = bits_to_code(time, therm_bits, edges - 0.1e-9, half).tolist()
    codes = bits_to_code(time, code_bits, edges + READ_AFTER_EDGE, half).tolist()
    assert set(BUBBLES) <= set(therm), "the deck no longer applies every bubble vector"

    # Latency: a vector that steps in just after one edge appears after the second edge after it
    wanted = expected_codes(edges, therm, time, wave["v(rstn)"], half)
    early = wanted[1:] + wanted[-1:]
    assert codes == DECK_CODES == wanted, f"codes {codes}, expected {wanted} (one edge early would read {early})"

    # The code moves only just after a CLKD edge or a reset
    every = bits_to_code(time, code_bits, time, half)
    moves = time[1:][np.diff(every) != 0]
    causes = np.concatenate([edges, falling_edges(time, wave["v(rstn)"], half)])
    for moment in moves:
        lag = moment - causes[causes <= moment]
        assert lag.size and lag.min() < SETTLED_WITHIN, f"code moved at {moment * 1e9:.3f} ns, away from any edge"

    # Asynchronous clear between two edges
    resets = falling_edges(time, wave["v(rstn)"], half)
    assert len(resets) == 1, f"expected one reset pulse after start-up, found {len(resets)}"
    before, during = bits_to_code(time, code_bits, resets[0] + np.array([-0.1e-9, READ_AFTER_EDGE]), half)
    assert before == 7 and during == 0, f"reset took the code from {before} to {during}, not from 7 to 0"
