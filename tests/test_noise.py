# ---------------------------------------------------------------------------
# test_noise.py  known answers for the noise bench's terms
# ---------------------------------------------------------------------------
import math

import numpy
import pytest

from measure import noise
from measure.errors import MeasureError

# ngspice's noise2 names: device totals and their generators, V rms
ROW = {
    "onoise_total": math.sqrt(3e-4 ** 2 + 4e-4 ** 2 + 1.2e-4 ** 2),
    "onoise_total.m.xref.xfollower_p0.msky130_fd_pr__pfet_01v8_lvt": 3e-4,
    "onoise_total.m.xref.xfollower_p0.msky130_fd_pr__pfet_01v8_lvt.id": 2.9e-4,
    "onoise_total.m.xref.xfollower_p0.msky130_fd_pr__pfet_01v8_lvt.1overf": 0.7e-4,
    "onoise_total.m.xbank.xcmp_0.xpreamp.xpair1a.msky130_fd_pr__nfet_01v8_lvt": 4e-4,
    "onoise_total.m.xbank.xcmp_0.xpreamp.xpair1a.msky130_fd_pr__nfet_01v8_lvt.id": 4e-4,
    "onoise_total_r.xbias.xfilter.rbody": 1.2e-4,
    "onoise_total_r.xbias.xfilter.rbody_thermal": 1.2e-4,
}


def test_terms_group_devices_in_quadrature():
    terms = noise.chain_terms(ROW)
    assert terms["refnet"] == pytest.approx(3e-4)
    assert terms["preamps"] == pytest.approx(4e-4)
    assert terms["rest"] == pytest.approx(1.2e-4)


def test_generators_are_not_counted_twice():
    assert len(noise.device_totals(ROW)) == 3


def test_devices_must_add_up_to_the_total():
    short = dict(ROW)
    del short["onoise_total.m.xbank.xcmp_0.xpreamp.xpair1a.msky130_fd_pr__nfet_01v8_lvt"]
    del short["onoise_total.m.xbank.xcmp_0.xpreamp.xpair1a.msky130_fd_pr__nfet_01v8_lvt.id"]
    with pytest.raises(MeasureError, match="add up"):
        noise.chain_terms(short)
    with pytest.raises(MeasureError):
        noise.chain_terms({name: value for name, value in ROW.items() if name != "onoise_total"})


def test_white_density_through_an_integrator():
    # S / sqrt(2 t_int): 10 nV/rtHz over 100 ps is 707 uV
    frequency = numpy.logspace(4, 13, 2000)
    volts = noise.integrator_noise(frequency, numpy.full(frequency.size, 10e-9), 100e-12)
    assert volts == pytest.approx(10e-9 / math.sqrt(2 * 100e-12), rel=0.01)
    # four times the time, half the noise
    longer = noise.integrator_noise(frequency, numpy.full(frequency.size, 10e-9), 400e-12)
    assert longer == pytest.approx(volts / 2, rel=0.01)


def test_integrator_needs_a_sweep_and_a_time():
    with pytest.raises(MeasureError):
        noise.integrator_noise([1e9, 1e8], [1e-9, 1e-9], 1e-10)
    with pytest.raises(MeasureError):
        noise.integrator_noise([1e8, 1e9], [1e-9, 1e-9], 0)


def test_enob_estimate():
    assert noise.enob_estimate(0) == 4
    # sigma = LSB / sqrt(12) doubles the noise power: half a bit
    assert noise.enob_estimate(1 / math.sqrt(12)) == pytest.approx(3.5)
    # 0.111 LSB costs 0.1 bit
    assert 4 - noise.enob_estimate(0.111) == pytest.approx(0.1, abs=0.002)


def write_run(folder, log):
    (folder / "run.log").write_text(log)
    names = list(ROW)
    (folder / "noise_terms.txt").write_text(" ".join(names) + "\n" + " ".join(f"{ROW[n]:.9e}" for n in names) + "\n")
    frequency = numpy.logspace(4, 13, 500)
    rows = "\n".join(f"{f:.9e} {10e-9:.9e}" for f in frequency)
    (folder / "sa_spectrum.txt").write_text("frequency inoise_spectrum\n" + rows + "\n")


def test_figures_known_run(tmp_path):
    write_run(tmp_path, "gain_dc = 10\nlsb_mv = 50\nsa_t_int_ps = 100\n")
    found = noise.figures(tmp_path)
    assert found["noise_refnet_uv"] == pytest.approx(30)
    assert found["noise_preamps_lsb"] == pytest.approx(40e-6 / 0.05)
    assert found["noise_strongarm_uv"] == pytest.approx(70.7, rel=0.02)
    total = math.sqrt(30 ** 2 + 40 ** 2 + 12 ** 2 + 70.7 ** 2)
    assert found["noise_total_uv"] == pytest.approx(total, rel=0.01)
    assert found["noise_cost_bits"] == pytest.approx(4 - noise.enob_estimate(total * 1e-6 / 0.05), rel=0.01)


def test_figures_missing_or_garbled_fail(tmp_path):
    write_run(tmp_path, "gain_dc = 10\nlsb_mv = 50\n")
    with pytest.raises(MeasureError, match="sa_t_int_ps"):
        noise.figures(tmp_path)
    write_run(tmp_path, "gain_dc = 10\nlsb_mv = failed\nsa_t_int_ps = 100\n")
    with pytest.raises(MeasureError):
        noise.figures(tmp_path)
    write_run(tmp_path, "gain_dc = 10\nlsb_mv = 50\nsa_t_int_ps = 100\n")
    (tmp_path / "sa_spectrum.txt").unlink()
    with pytest.raises(MeasureError):
        noise.figures(tmp_path)
