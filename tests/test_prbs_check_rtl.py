# ---------------------------------------------------------------------------
# test_prbs_check_rtl.py : RTL PRBS checker against the model's checker
# ---------------------------------------------------------------------------
import re
import subprocess

import numpy as np
import pytest

from tercel import prbs, reset

ROOT = reset.ROOT


def rtl_errors(tmp_path, bits):
    """Error count of tercel_prbs_check for a stream sent as 32-bit words, earliest bit in bit 0."""
    if bits.size % 32:
        raise ValueError("the stream must fill whole words")
    words = bits.reshape(-1, 32) @ (1 << np.arange(32, dtype=np.uint64))
    (tmp_path / "words.hex").write_text("".join(f"{int(word):08x}\n" for word in words))
    compiler, runner = reset.simulator()
    image = tmp_path / "check.vvp"
    subprocess.run([compiler, "-g2012", "-s", "prbs_check_tb", "-o", str(image), str(ROOT / "tb" / "prbs_check_tb.sv"),
                    str(ROOT / "rtl" / "tercel_prbs_check.sv")], check=True, capture_output=True)
    result = subprocess.run([runner, "-n", str(image), f"+words={tmp_path / 'words.hex'}", f"+count={len(words)}"],
                            capture_output=True, text=True, check=True)
    found = re.search(r"^errors (\d+)$", result.stdout, re.MULTILINE)
    assert found, result.stdout
    return int(found.group(1))


def test_clean_stream_has_no_error(tmp_path):
    assert rtl_errors(tmp_path, prbs.prbs7(32 * 40, seed=0x35)) == 0


@pytest.mark.parametrize("flips", [(100,), (100, 700, 1201), (31, 32, 63)])
def test_flipped_bits_match_the_model(tmp_path, flips):
    bits = prbs.prbs7(32 * 40, seed=0x5A)
    bits[list(flips)] ^= 1
    expected = prbs.check_self_seeded(bits).errors
    assert expected >= len(flips)
    assert rtl_errors(tmp_path, bits) == expected


@pytest.mark.parametrize("start, length", [(300, 7), (250, 20), (60, 9), (29, 6)])
def test_zero_runs_match_the_model(tmp_path, start, length):
    # runs placed across word boundaries as well as inside a word; six zeros is no run of its own
    bits = prbs.prbs7(32 * 40, seed=0x1B)
    bits[start:start + length] = 0
    expected = prbs.check_self_seeded(bits)
    assert rtl_errors(tmp_path, bits) == expected.errors


def test_dead_bit_counts_its_run(tmp_path):
    assert rtl_errors(tmp_path, np.zeros(32 * 8, dtype=np.uint8)) == 1
