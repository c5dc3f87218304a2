"""The correction RTL under ngspice's d_cosim, wired as in the whole-converter bench."""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BITS = ["t2", "t1", "t0", "lo6", "hi6", "lo5", "hi5", "lo4", "hi4", "lo3", "hi3", "lo2", "hi2", "lo1", "hi1"]


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    out = tmp_path_factory.mktemp("rtl") / "couvra_correction.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(out), "-s", "couvra_correction_cosim",
                    str(ROOT / "rtl/couvra_correction.sv"), str(ROOT / "rtl/couvra_correction_cosim.sv")],
                   check=True)
    return out


def run(tmp_path, vvp, levels):
    body = (ROOT / "benches/adc_body.spi").read_text()
    bridge = body[body.index(".model logic_in"):]
    bridge = bridge.replace("$ROOT/build/rtl/couvra_correction.vvp", str(vvp)).replace("{vdd/2}", "0.6")
    sources = "\n".join(f"v{name} {name} 0 {1.2 * levels[name]}" for name in BITS)
    deck = f"""correction under d_cosim
vclk clk 0 pulse(0 1.2 0 100p 100p 12.4n 25n)
vrst rst_n 0 pwl(0 0 30n 0 30.1n 1.2)
{sources}
{bridge}
.control
tran 0.1n 300n
let code = dout0 + 2*dout1 + 4*dout2 + 8*dout3 + 16*dout4 + 32*dout5 + 64*dout6 + 128*dout7
meas tran early find code at=20n
meas tran late find code at=290n
.endc
.end
"""
    path = tmp_path / "cosim.cir"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "mismatched" not in result.stdout + result.stderr
    found = dict(re.findall(r"^(early|late)\s*=\s*(\S+)", result.stdout, re.M))
    assert set(found) == {"early", "late"}, result.stdout
    return float(found["early"]), float(found["late"])


def test_zero_input_worked_case(tmp_path, vvp):
    # 01 from every stage and 10 from the flash
    levels = {name: 0 for name in BITS}
    levels.update({f"lo{i}": 1 for i in range(1, 7)}, t1=1, t0=1)
    assert run(tmp_path, vvp, levels) == (0, 128)


def test_stage_weights_through_the_bridge(tmp_path, vvp):
    # stage 1 at 2, stage 2 at 0, others at 1, flash 3: 128 + 0 + 16 + 8 + 4 + 2 + 3
    levels = {name: 1 for name in BITS}
    levels.update(hi2=0, lo2=0, hi3=0, hi4=0, hi5=0, hi6=0)
    assert run(tmp_path, vvp, levels) == (0, 161)
