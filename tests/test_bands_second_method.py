# ----------------------------------------------------------------------
# test_bands_second_method.py   transient frequency against .ac resonance
# ----------------------------------------------------------------------

from pathlib import Path

import pytest
from spicelib import RawRead

from chrtile.benches.bands import MIN_CYCLES, frequency
from chrtile.legs import CODE_SOURCES
from chrtile.spice import models, simulate

ROOT      = Path(__file__).resolve().parents[1]
CELLS     = ("cross_pair", "cap_bank_unit", "cap_bank", "varactor", "tail_mirror", "vco_core")
LIBRARIES = [("cornerMOSlv.lib", "mos_tt"), ("cornerCAP.lib", "cap_typ"), ("cornerRES.lib", "res_typ")]
CODE      = 15
VTUNE     = 0.0
TOLERANCE = 0.01
SETTLE    = 0.75e-9     # s, the full form's settling in the first half of 1.6 ns
WHERE     = f"code {CODE}, VTUNE {VTUNE:g} V"


def without_end(text):
    return "\n".join(line for line in text.splitlines() if line.strip().lower() != ".end")


def deck(code, vtune, step="0.5p"):
    libraries = "\n".join(f".lib {models() / name} {section}" for name, section in LIBRARIES)
    cells = "\n".join(without_end((ROOT / "schematics" / f"{name}.spice").read_text()) for name in CELLS)
    included = "\n".join(without_end(path.read_text()) for path in
                         (ROOT / "models" / "tank_inductor.spice", ROOT / "benches" / "legs.spice"))
    return f"""* bands second method
{libraries}
.temp 27
.param vdd = 1.2
.param code = {code}
{cells}
{included}
xdut   outp  outn  ct  vtune  b0  b1  b2  b3  i1  i2  ibias  vdd  0  vco_core
xind   outp  outn  ct  0      tank_inductor
vdd    vdd   0     dc {{vdd}}
ibias  ibias 0     dc 100u
vtune  vtune 0     dc {vtune}
{CODE_SOURCES}iac    outn  outp  dc 0 ac 1
ikick  outn  outp  pulse(0 16m 1p 1p 1p 8p 1)
.control
tran {step} 1.6n 0 {step}
write tran.raw v(outp) v(outn)
op
ac lin 2001 25g 45g
let reactance = imag(v(outp) - v(outn))
let crossings = 0
let index = 1
while index < length(reactance)
  if reactance[index - 1] * reactance[index] <= 0
    let crossings = crossings + 1
  end
  let index = index + 1
end
meas ac f_res when reactance = 0
print crossings
.endc
.end
"""


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    folder = tmp_path_factory.mktemp("second")
    found = simulate(folder, deck(CODE, VTUNE), "f_res", "crossings")
    raw = RawRead(str(folder / "tran.raw"), verbose=False)
    time = abs(raw.get_trace("time").get_wave())
    wave = raw.get_trace("v(outp)").get_wave() - raw.get_trace("v(outn)").get_wave()
    f_tran, cycles, _ = frequency(time, wave, SETTLE, 1.6e-9, WHERE)
    return f_tran, cycles, found


def test_transient_against_ac_resonance(both):
    f_tran, cycles, found = both
    print(f"code {CODE}, VTUNE {VTUNE} V: transient {f_tran / 1e9:.4f} GHz over {cycles} cycles, "
          f".ac resonance {found['f_res'] / 1e9:.4f} GHz")
    assert found["crossings"] == 1
    assert cycles >= MIN_CYCLES
    assert f_tran == pytest.approx(found["f_res"], rel=TOLERANCE)


def test_tolerance_catches_one_edge_too_many(both):
    # One cycle too many in the count moves the frequency by more than the tolerance.
    f_tran, cycles, found = both
    assert abs(f_tran * (cycles + 1) / cycles / found["f_res"] - 1) > TOLERANCE
    assert abs(f_tran * 2 / found["f_res"] - 1) > TOLERANCE


def test_time_step_error(both, tmp_path):
    # DR-12: the 0.5 ps step of the bench against a 0.2 ps step, same code and VTUNE
    f_tran, _, _ = both
    simulate(tmp_path, deck(CODE, VTUNE, step="0.2p"))
    raw = RawRead(str(tmp_path / "tran.raw"), verbose=False)
    time = abs(raw.get_trace("time").get_wave())
    wave = raw.get_trace("v(outp)").get_wave() - raw.get_trace("v(outn)").get_wave()
    f_fine, cycles, _ = frequency(time, wave, SETTLE, 1.6e-9, WHERE)
    print(f"code {CODE}, VTUNE {VTUNE} V: {f_tran / 1e9:.4f} GHz at 0.5 ps, {f_fine / 1e9:.4f} GHz at 0.2 ps")
    assert abs(f_tran / f_fine - 1) < 0.002
