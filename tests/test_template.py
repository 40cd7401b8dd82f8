import re

import pytest

from sedge.template import TEMPLATE, TemplateError, load_template

INSTALLED = TEMPLATE.read_text()


def section(text, name):
    """Start and end of one [section] of the template text."""
    start = text.index(f"[{name}]\n")
    following = re.compile(r"^\[", re.M).search(text, start + 1)
    return start, following.start() if following else len(text)


def edited(tmp_path, name, key, value):
    start, end = section(INSTALLED, name)
    body, count = re.subn(rf"^{key} = [^\n#]*?(\s*#|$)", rf"{key} = {value}\1", INSTALLED[start:end], flags=re.M)
    assert count == 1, f"{name}.{key} is not in the template"
    path = tmp_path / "row.toml"
    path.write_text(INSTALLED[:start] + body + INSTALLED[end:])
    return path


def value(name, key):
    start, end = section(INSTALLED, name)
    return float(re.search(rf"^{key} = ([0-9.]+)", INSTALLED[start:end], re.M).group(1))


def test_installed_template_loads():
    template = load_template()
    assert template.height == 3.36
    assert template.rails["width"] == 0.27


# rails

def test_rail_at_limit_passes(tmp_path):
    assert load_template(edited(tmp_path, "rails", "width", "0.27")).rails["width"] == 0.27


def test_rail_past_limit_fails(tmp_path):
    with pytest.raises(TemplateError, match="rail width 0.275 .* M1.b"):
        load_template(edited(tmp_path, "rails", "width", "0.275"))


# nwell edge

def test_installed_nwell_edge_passes():
    template = load_template()
    rules = template.rules
    assert template.p_bottom - template.nwell["edge"] >= rules["NW.c"]
    assert template.nwell["edge"] - template.n_top >= rules["NW.d"]


def test_nwell_edge_short_of_nw_c_fails(tmp_path):
    edge = round(value("pmos", "bottom") - 0.305, 3)
    with pytest.raises(TemplateError, match="NWell edge encloses the PMOS row by less than NW.c"):
        load_template(edited(tmp_path, "nwell", "edge", edge))


def test_nwell_edge_short_of_nw_d_fails(tmp_path):
    edge = round(value("nmos", "top") + 0.305, 3)
    with pytest.raises(TemplateError, match="NWell edge closer than NW.d to the NMOS row"):
        load_template(edited(tmp_path, "nwell", "edge", edge))


def test_nwell_edges_at_limits_pass(tmp_path):
    rules = load_template().rules
    for edge in (value("pmos", "bottom") - rules["NW.c"], value("nmos", "top") + rules["NW.d"]):
        load_template(edited(tmp_path, "nwell", "edge", round(edge, 3)))


# malformed templates

@pytest.mark.parametrize("name", ["rails", "gap", "nwell", "taps"])
def test_missing_section_fails(tmp_path, name):
    start, end = section(INSTALLED, name)
    path = tmp_path / "row.toml"
    path.write_text(INSTALLED[:start] + INSTALLED[end:])
    with pytest.raises(TemplateError, match=f"no section '{name}'"):
        load_template(path)


@pytest.mark.parametrize("name, key, number", [
    ("nwell", "edge", "1.472"),
    ("nmos", "top", "1.021"),
    ("columns", "pitch", "0.512"),
])
def test_off_grid_value_fails(tmp_path, name, key, number):
    with pytest.raises(TemplateError, match=rf"{name}.{key} = {number} is off the 0.005 um grid"):
        load_template(edited(tmp_path, name, key, number))


def test_off_grid_pin_pad_fails(tmp_path):
    with pytest.raises(TemplateError, match="off the 0.005 um grid"):
        load_template(edited(tmp_path, "wires", "pin_pad", "[0.292, 0.21]"))


def test_missing_key_fails(tmp_path):
    start, end = section(INSTALLED, "nmos")
    body = INSTALLED[start:end].replace("max_width = 0.74\n", "")
    path = tmp_path / "row.toml"
    path.write_text(INSTALLED[:start] + body + INSTALLED[end:])
    with pytest.raises(TemplateError):
        load_template(path)


def test_unreadable_template_fails(tmp_path):
    path = tmp_path / "row.toml"
    path.write_text(INSTALLED.replace("[row]", "[row", 1))
    with pytest.raises(TemplateError):
        load_template(path)
    with pytest.raises(TemplateError, match="no row template"):
        load_template(tmp_path / "absent.toml")
