import os
import subprocess

import pytest

from buds import blocks, corners, drawing, ngspice, sizing

# An active-low pulse on PULSEB, RWL loaded by one ratio cell's wordline: two access gates and about 3 um of met1.
PULSE_DECK = """* rwl_driver pulse transfer
{models}
{netlist}
.param t_pulse={width_ps}p
xdriver rwlin pulseb rwl vdd vss rwl_driver
xload1 vss rwl vss vss sky130_fd_pr__nfet_01v8_lvt L={access_l} W={access_w}
xload2 vss rwl vss vss sky130_fd_pr__nfet_01v8_lvt L={access_l} W={access_w}
cwire rwl 0 0.3f
vvdd vdd 0 {{vdd}}
vvss vss 0 0
vrwlin rwlin 0 {rwlin}
vpulse pulseb 0 pwl(0 {{vdd}} 200p {{vdd}} 230p 0 {{200p + t_pulse}} 0 {{230p + t_pulse}} {{vdd}})
.control
tran 1p 1.5n
meas tran rise when v(rwl)={{vdd/2}} rise=1
meas tran fall when v(rwl)={{vdd/2}} fall=1
let width = 1e12 * (fall - rise)
echo "width_ps = $&width"
.endc
.end
"""


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    home = tmp_path_factory.mktemp("home")
    (home / ".xschem").mkdir()
    subprocess.run(["xschem", "--rcfile", str(drawing.XSCHEM / "xschemrc"), "-n", "-s", "-q", "-x",
                    "--tcl", "set top_is_subckt 1", "-o", str(folder), "-N", "rwl_driver.spice",
                    str(drawing.XSCHEM / "rwl_driver.sch")],
                   cwd=sizing.ROOT, check=True, capture_output=True, env={**os.environ, "HOME": str(home)})
    return (folder / "rwl_driver.spice").read_text()


def transfer(netlist, folder, corner_name, width_ps, rwlin="0"):
    corner = corners.get(corner_name)
    access = sizing.load().access
    deck = PULSE_DECK.format(models="\n".join(corners.model_lines(corner)), netlist=netlist, width_ps=width_ps,
                             access_l=access.l_um, access_w=access.w_um, rwlin=rwlin)
    return ngspice.run(f"pulse_{corner_name}_{width_ps}", deck, folder, expected=("width_ps",)).values


@pytest.mark.parametrize("corner_name", ["tt", "ss_cold", "ff_hot"])
def test_pulse_width_passes_one_stage(netlist, tmp_path, corner_name):
    # The NOR and inverter gate that came before widened a 200 ps pulse to 334 ps at tt and 413 ps at ss_cold.
    found = transfer(netlist, tmp_path, corner_name, 200)
    assert found["width_ps"] == pytest.approx(200, abs=50)


def test_short_pulse_is_no_runt_at_ss_cold(netlist, tmp_path):
    # At ss_cold the NOR and inverter gate swallowed a 100 ps pulse (peak 0.49 V). This gate passes about 53 ps.
    found = transfer(netlist, tmp_path, "ss_cold", 100)
    assert found["width_ps"] > 40


def test_rwlin_holds_the_wordline_high(netlist, tmp_path):
    vdd = corners.get("tt").vdd
    with pytest.raises(ngspice.NgspiceError):
        # RWL never falls through half the supply, so the fall measure fails.
        transfer(netlist, tmp_path, "tt", 200, rwlin=f"{vdd}")


def test_driver_has_one_stage_for_the_pulse():
    pulse_gates = [name for name, device in blocks.RWL_DRIVER.items() if device.gate == "PULSEB"]
    assert all(blocks.RWL_DRIVER[name].drain == "RWL" for name in pulse_gates)
