# ----------------------------------------------------------------------------
# test_source_temp.py : 290 K source at two circuit temperatures
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

CASES  = Path(__file__).parent / "cases"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def noise_temperatures(folder, celsius):
    title, rest = (CASES / "source_temp.cir").read_text().split("\n", 1)
    deck = folder / f"source_temp_{celsius}.cir"
    deck.write_text(f"{title}\n.temp {celsius}\n{rest}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


@pytest.mark.parametrize("celsius", [27, 85, -20])
def test_dtemp_from_the_circuit_temperature_gives_290_k(tmp_path, celsius):
    assert noise_temperatures(tmp_path, celsius)["dtemp_k"] == \
        pytest.approx(290.0, abs=0.01)


@pytest.mark.parametrize("celsius", [27, 85])
def test_instance_temp_reads_27_c_high(tmp_path, celsius):
    # ngspice 45 adds the nominal 27 C to an instance temp, whatever .temp says
    assert noise_temperatures(tmp_path, celsius)["instance_k"] == \
        pytest.approx(290.0 + 27.0, abs=0.01)
