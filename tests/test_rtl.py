"""Loop logic: Icarus unit benches, the reset test and the d_cosim smoke deck."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
SMOKE_DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
SMOKE_PARAMETERS = {"LOCK_COUNT": 16, "FRAC": 0x8CCCCD, "BAND": 12, "TRIM": 5}
SAMPLE = re.compile(r"^edge -?\d+ modulus = .*$", re.MULTILINE)
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)

BENCHES = [
    ("test_mash11", {}),
    ("test_dtc_code", {}),
    ("test_tdc_decode", {}),
    ("test_loop_filter", {}),
    ("test_lock_detect", {}),
    ("test_loop_core", {}),
    ("test_monitor", {}),
    ("test_sequencer", {}),
    ("test_startup", {}),
    ("test_startup", {"TDC_PERCENT": 60}),
    ("test_startup", {"TDC_PERCENT": 160}),
    ("test_startup", {"TRUE_FINE_GAIN": 985}),
    ("test_startup", {"TRUE_FINE_GAIN": 2790}),
    ("test_startup", {"TRUE_FINE_GAIN": 6560}),
    ("test_reset", {}),
    ("test_cosim_top", {}),
    ("test_cosim_fraction", {}),
]
UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)



def test_tools_present():
    missing = [tool for tool in ("iverilog", "vvp", "ngspice") if shutil.which(tool) is None]
    assert not missing, f"missing tools: {', '.join(missing)}"


def compile_bench(top, sources, output, parameters):
    command = ["iverilog", "-g2012", "-s", top, "-o", str(output)]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    print("building", top, parameters or "")
    subprocess.run(command + sources, check=True, capture_output=True, text=True)


def run_bench(top, parameters, folder):
    image = folder / f"{top}.vvp"
    sources = [str(ROOT / "tb" / f"{top}.sv")]
    if top in ("test_cosim_top", "test_cosim_fraction", "test_reset"):
        sources.append(str(ROOT / "tb" / "cosim_top.sv"))
    compile_bench(top, sources + RTL, image, parameters)
    print("running", top)
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)


def summary(text):
    found = SUMMARY.findall(text)
    assert found, "the bench printed no 'N passed, M failed' line"
    return tuple(int(number) for number in found[-1])


@pytest.mark.parametrize("top,parameters", BENCHES,
                         ids=[f"{top}{'-' + '-'.join(map(str, p.values())) if p else ''}"
                              for top, p in BENCHES])
def test_bench(top, parameters, tmp_path):
    result = run_bench(top, parameters, tmp_path)
    print(result.stdout)
    passed, failed = summary(result.stdout)
    assert failed == 0 and result.returncode == 0, f"{top}: {failed} checks failed"
    assert passed > 0


def test_reset_prints_unknown_outputs(tmp_path):
    result = run_bench("test_reset", {}, tmp_path)
    found = UNKNOWN.findall(result.stdout)
    assert result.returncode == 0 and found, result.stdout[-2000:]
    assert int(found[-1]) == 0


def test_wrapper_builds_with_loop_parameters(tmp_path):
    # the loop bench passes these with -P
    parameters = {"NINT": 30, "FRAC": 0x800000, "BAND": 12, "DCO_FINE_PRESET": 240,
                  "FINE_GAIN": 1600, "GAIN_POS": 1600, "GAIN_NEG": 1600, "FINE_OFFSET": 40,
                  "KP": 1792, "KI": 48, "LOOP_SIGN": -1, "TRIM": 8, "LOCK_COUNT": 16}
    compile_bench("cosim_top", [str(ROOT / "tb" / "cosim_top.sv")] + RTL,
                  tmp_path / "cosim_top.vvp", parameters)
    assert (tmp_path / "cosim_top.vvp").exists()


def test_cosim_smoke(tmp_path):
    # The deck loads cosim_smoke.vvp from the folder ngspice runs in.
    compile_bench("cosim_top", [str(ROOT / "tb" / "cosim_top.sv")] + RTL,
                  tmp_path / "cosim_smoke.vvp", SMOKE_PARAMETERS)
    print("running", SMOKE_DECK.name)
    spice = subprocess.run(["ngspice", "-b", str(SMOKE_DECK)], cwd=tmp_path,
                           capture_output=True, text=True, timeout=600)
    log = spice.stdout + spice.stderr
    assert spice.returncode == 0, log[-2000:]
    assert "Error" not in log, log[-2000:]
    cosim = SAMPLE.findall(spice.stdout)
    assert len(cosim) == 61, f"expected 61 samples from the deck, got {len(cosim)}"

    # Replay the same timeline in Icarus alone and compare every sample.
    icarus = run_bench("test_cosim_top", SMOKE_PARAMETERS, tmp_path)
    assert icarus.returncode == 0, icarus.stdout[-2000:]
    reference = SAMPLE.findall(icarus.stdout)
    assert len(reference) == len(cosim)
    for through_bridge, direct in zip(cosim, reference):
        print(through_bridge)
        assert through_bridge == direct

    # a few plain facts of the run
    values = [dict(re.findall(r"(\w+) = (\d+)", line)) for line in cosim]
    moduli = [int(sample["modulus"]) for sample in values]
    assert set(moduli) <= {29, 30, 31, 32} and 31 in moduli
    assert all(sample["bias_en"] == "1" and sample["band"] == "12" for sample in values[30:])
    assert values[0]["lock"] == "0" and values[-1]["lock"] == "1"
    assert all(sample["lol"] == "0" for sample in values)
