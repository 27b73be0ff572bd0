import pytest

from conftest import CASES, ROOT
from trenza.template import Template, TemplateError

T16 = ROOT / "templates" / "t16.toml"


def variant(tmp_path, old, new):
    text = T16.read_text()
    assert text.count(old) == 1
    path = tmp_path / "variant.toml"
    path.write_text(text.replace(old, new))
    return path


# LOADING
def test_by_name_and_by_path():
    by_name = Template.load("t16")
    by_path = Template.load(T16)
    assert by_name.path == by_path.path == T16
    assert by_name.table == by_path.table
    assert by_name.height == 1088
    assert by_name.bands["n"].height == 400


# REFUSALS
@pytest.mark.parametrize("old, new, parts", [
    ("li1_width = 0.17\n", "", ["missing key rails.li1_width"]),
    ("gate_pitch = 0.46", "gate_pich = 0.46", ["unknown key devices.gate_pich", "expected one of", "gate_pitch"]),
    ("n = [0.275, 2.275]", "n = [0.275, 0.69]",
     ["bands.n:", "band of 0.415 um", "narrower than the least finger 0.42 um"]),
    ("p = [2.825, 5.165]", "p = [4.75, 5.165]",
     ["bands.p:", "band of 0.415 um", "narrower than the least finger 0.42 um"]),
    ("gate_pitch = 0.46", "gate_pitch = 0.4625", ["devices.gate_pitch = 0.4625 um", "off the 5 nm grid"]),
    ('tech = "sky130A"', 'tech = "nokit"', ["tech:", "expected sky130A", "'nokit'"]),
], ids=["missing key", "unknown key", "n finger past band", "p finger past band", "pitch off grid", "nokit"])
def test_refused(tmp_path, old, new, parts):
    path = variant(tmp_path, old, new)
    with pytest.raises(TemplateError) as error:
        Template.load(path)
    message = str(error.value)
    assert message.startswith(f"{path}: ")
    for part in parts:
        assert part in message


def test_garbled_refused():
    path = CASES / "garbled.toml"
    with pytest.raises(TemplateError, match="not TOML") as error:
        Template.load(path)
    assert str(error.value).startswith(f"{path}: ")
    assert "line 4" in str(error.value)


# JUST INSIDE
@pytest.mark.parametrize("old, new, kind", [
    ("n = [0.275, 2.275]", "n = [0.275, 0.695]", "n"),
    ("p = [2.825, 5.165]", "p = [4.745, 5.165]", "p"),
])
def test_band_of_least_finger_loads(tmp_path, old, new, kind):
    template = Template.load(variant(tmp_path, old, new))
    assert template.bands[kind].height == template.least_finger[kind] == 84
