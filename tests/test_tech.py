# Kit rules against the kit's decks

import re

import pytest

from tutbrick import tech

# constant -> rule name as the decks spell it
RULES = {
    "DIFF_WIDTH": "difftap.1", "DIFF_SPACE": "difftap.3", "NWELL_ENCLOSE_PDIFF": "difftap.8",
    "NWELL_ENCLOSE_NTAP": "difftap.10", "NDIFF_NWELL_SPACE": "difftap.9",
    "NWELL_WIDTH": "nwell.1",
    "POLY_WIDTH": "poly.1a", "POLY_SPACE": "poly.2", "POLY_ENDCAP": "poly.8", "DIFF_PAST_GATE": "poly.7",
    "LICON": "licon.1", "LICON_SPACE": "licon.2", "LICON_GATE_SPACE": "licon.11",
    "DIFF_ENCLOSE_LICON": "licon.5a", "DIFF_ENCLOSE_LICON_END": "licon.5c", "TAP_ENCLOSE_LICON": "licon.7",
    "POLY_ENCLOSE_LICON": "licon.8", "POLY_ENCLOSE_LICON_END": "licon.8a",
    "LI_WIDTH": "li.1", "LI_SPACE": "li.3", "LI_ENCLOSE_LICON_END": "li.5",
    "MCON": "ct.1", "MCON_SPACE": "ct.2", "M1_WIDTH": "m1.1", "M1_SPACE": "m1.2",
    "M1_ENCLOSE_MCON": "m1.4", "M1_ENCLOSE_MCON_END": "m1.5",
    "VIA": "via.1a", "VIA_SPACE": "via.2", "M1_ENCLOSE_VIA": "via.4a", "M1_ENCLOSE_VIA_END": "via.5a",
    "M2_WIDTH": "m2.1", "M2_SPACE": "m2.2", "M2_ENCLOSE_VIA": "m2.4", "M2_ENCLOSE_VIA_END": "m2.5",
    "VIA2": "via2.1a", "VIA2_SPACE": "via2.2", "M2_ENCLOSE_VIA2": "via2.4",
    "M3_WIDTH": "m3.1", "M3_SPACE": "m3.2", "M3_ENCLOSE_VIA2": "m3.4", "M3_ENCLOSE_VIA2_END": "via2.5",
    "RES_HEAD": "licon.1c", "RES_SPACE": "poly.2", "RES_DIFF_SPACE": "poly.9",
    "VIA3": "via3.1", "VIA3_SPACE": "via3.2", "M3_ENCLOSE_VIA3": "via3.4", "M3_ENCLOSE_VIA3_END": "via3.5",
    "M4_WIDTH": "m4.1", "M4_SPACE": "m4.2", "M4_ENCLOSE_VIA3": "m4.3", "M4_WIDE_SPACE": "m4.5ab",
    "CAPM_WIDTH": "capm.1", "CAPM_SPACE": "capm.2a", "CAPM_PLATE_SPACE": "capm.2b", "M3_ENCLOSE_CAPM": "capm.3",
    "CAPM_ENCLOSE_VIA3": "capm.4", "CAPM_VIA2_SPACE": "capm.8", "CAPM_M3_SPACE": "capm.11",
    "MIMCC_WIDTH": "via3.1",
}


def deck_values():
    """Rule name -> every value (nm) that the KLayout deck or Magic's rules give it."""
    values = {}
    with open(tech.klayout_deck()) as handle:
        for rule, number in re.findall(r'"([a-z0-9]+\.[0-9a-z]+)(?:_[a-z])?\s*:[^"]*?:\s*([0-9.]+)um', handle.read()):
            values.setdefault(rule, set()).add(round(float(number) * 1000))
    with open(tech.magic_tech()) as handle:
        text = handle.read().replace("\\\n", " ")
    for number, rule in re.findall(r"\s(\d+)[^\n\"]*\"[^\"\n]*\(([a-z0-9/]+\.[0-9a-z]+)[ )]", text):
        rule = rule.replace("diff/tap", "difftap").replace("met", "m")
        values.setdefault(rule, set()).add(int(number))
    return values


@pytest.fixture(scope="module")
def values():
    print("reading the kit's decks")
    return deck_values()


@pytest.mark.parametrize("constant", sorted(RULES))
def test_rule_matches_deck(constant, values):
    rule = RULES[constant]
    assert rule in values, f"{rule} is in neither deck"
    assert getattr(tech, constant) in values[rule], f"{constant} = {getattr(tech, constant)}, {rule} gives {sorted(values[rule])}"


def test_grid():
    assert tech.on_grid(1000) and not tech.on_grid(1002)
    assert tech.snap_up(1001) == 1005 and tech.snap_down(1004) == 1000


def reach_grown(text, layer):
    """Total grow of a latch-up reach layer in Magic's DRC style, in nm."""
    block = re.search(rf"templayer {layer} .*?\n(.*?)\n\s*templayer", text, re.S)
    assert block, f"{layer} is not in Magic's rules"
    return sum(int(step) for step in re.findall(r"^\s*grow (\d+)", block.group(1), re.M))


def test_tap_reach_matches_magic():
    with open(tech.magic_tech()) as handle:
        text = handle.read()
    for layer in ("ptap_reach", "ntap_reach"):
        total = reach_grown(text, layer)
        print(f"{layer}: {total} nm")
        assert total == tech.TAP_REACH


def test_resistor_rules_match_magic():
    with open(tech.magic_tech()) as handle:
        text = handle.read().replace("\\\n", " ")
    print("reading the xhrpoly rules and devices in Magic's technology file")
    assert re.search(rf"^\s*width xhrpoly {tech.RES_BODY_MIN}\s", text, re.M)
    assert re.search(rf"^\s*extend\s+xpc/a xhrpoly,uhrpoly {tech.RES_HEAD}\s", text, re.M)
    for width, model in tech.RES_MODELS.items():
        device = re.search(rf"device rsubcircuit sky130_fd_pr__{model}\s+xhrpoly\s+xpc\s+\S+\s+error\s+"
                           rf"w>([0-9.]+) w<([0-9.]+) l=l\+([0-9.]+)", text)
        assert device, f"{model} is not extracted from xhrpoly"
        low, high, extra = (round(float(value) * 1000) for value in device.groups())
        print(f"{model}: w from {low} to {high} nm, l plus {extra} nm")
        assert low < width < high
        assert extra == tech.RES_CONTACT_LENGTH


def test_resistor_length_minimum_matches_kit():
    path = tech.magic_rc().replace("sky130A.magicrc", "sky130A.tcl")
    with open(path) as handle:
        text = handle.read()
    for model in tech.RES_MODELS.values():
        defaults = re.search(rf"proc sky130::sky130_fd_pr__{model}_defaults .*?lmin ([0-9.]+)", text, re.S)
        assert defaults, f"{model} has no defaults in {path}"
        print(f"{model}: lmin {defaults.group(1)} um")
        assert round(float(defaults.group(1)) * 1000) == tech.RES_LENGTH_MIN
