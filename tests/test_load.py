from pathlib import Path

import pytest

SPICE = Path(__file__).parent.parent / "spice"

# mdac nets that the load holds at their level while the mdac samples
HELD = {
    "pal": "vss", "pabl": "vdd",
    "gap": "vdd", "gbp": "vdd", "gan": "vdd", "gbn": "vdd",
    "hap": "vss", "hbp": "vss", "han": "vss", "hbn": "vss",
    "refp": "vdd", "refn": "vcmi", "fbp": "vcmi", "fbn": "vcmi",
}

# the reset that empties the plates and summing nodes before sampling, on its own buffered phases
RESET = {"xzfn", "xzfp", "xzan", "xzap", "xzbn", "xzbp", "xzs", "xb13n", "xb13p", "xb14n", "xb14p",
         "xb15n", "xb15p", "xb16n", "xb16p", "xb17n", "xb17p", "xb18n", "xb18p"}

# mdac devices on the sampling network that the load leaves out
LEFT_OUT = {
    "xota": "the amplifier, whose input gates sit on the summing nodes that the top-plate switches hold",
    "xrsn": "output reset, only its gate on the amplify-phase buffer",
    "xrsp": "output reset, only its gate on the amplify-phase buffer",
}


def subcircuit(text, name):
    """Devices of one subcircuit as {name: (nodes, model and parameters)}."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside:
                lines[-1] += " " + line[1:]
            continue
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and fields[1] == name:
            inside = True
        elif keyword == ".ends" and inside:
            break
        elif inside and not keyword.startswith("."):
            lines.append(line)
    else:
        raise ValueError(f"no complete subcircuit {name}")
    devices = {}
    for line in lines:
        fields = line.split()
        device = fields[0].lower()
        if device in devices:
            raise ValueError(f"{name}: {device} twice")
        if device[0] == "x":
            positional = [field for field in fields[1:] if "=" not in field]
            parameters = sorted(field for field in fields[1:] if "=" in field)
            if len(positional) < 2:
                raise ValueError(f"{name}: cannot read '{line}'")
            nodes, value = positional[:-1], [positional[-1], *parameters]
        elif device[0] in "cr" and len(fields) == 4:
            nodes, value = fields[1:3], fields[3:]
        else:
            raise ValueError(f"{name}: cannot read '{line}'")
        devices[device] = (tuple(nodes), tuple(value))
    return devices


# the load's own capacitors that stand for the drawn mdac's extracted plate wiring
WIRING = "cw"


def differences(mdac, load):
    """Ways in which the load's devices differ from the mdac's sampling network."""
    found = []
    for device, (nodes, value) in load.items():
        if device.startswith(WIRING) and device not in mdac:
            continue
        if device not in mdac:
            found.append(f"{device} is not in the mdac")
            continue
        mdac_nodes, mdac_value = mdac[device]
        if value != mdac_value:
            found.append(f"{device}: {' '.join(value)} against {' '.join(mdac_value)}")
        if nodes != tuple(HELD.get(node, node) for node in mdac_nodes):
            found.append(f"{device}: nodes {' '.join(nodes)} against {' '.join(mdac_nodes)}")
    held = set(HELD.values())
    network = {node for nodes, _ in load.values() for node in nodes} - held - {"ps", "psb", "pse", "pseb"}
    for device, (nodes, _) in mdac.items():
        if device in load or device in LEFT_OUT:
            continue
        touched = sorted(network & set(nodes))
        if touched:
            found.append(f"{device} sits on {' '.join(touched)} but is not in the load")
    return found


@pytest.fixture(scope="module")
def texts():
    return (SPICE / "couvra_mdac.sp").read_text(), (SPICE / "couvra_load.sp").read_text()


def test_load_equals_the_sampling_network(texts):
    mdac_text, load_text = texts
    mdac = subcircuit(mdac_text, "couvra_mdac")
    load = subcircuit(load_text, "couvra_load")
    assert differences(mdac, load) == []
    assert set(LEFT_OUT) <= set(mdac)
    assert len(load) >= 50


def test_load_has_the_reset(texts):
    mdac = subcircuit(texts[0], "couvra_mdac")
    load = subcircuit(texts[1], "couvra_load")
    assert RESET <= set(mdac) and RESET <= set(load)
    shorts = {device: nodes for device, (nodes, _) in load.items() if device.startswith("xz")}
    assert {(nodes[0], nodes[2]) for nodes in shorts.values()} == {
        ("cfp", "cfn"), ("cap", "can"), ("cbp", "cbn"), ("sump", "sumn")}
    assert {nodes[1] for nodes in shorts.values()} == {"rsl", "rsbl"}


def test_held_nets_are_the_only_renamed_ones(texts):
    load = subcircuit(texts[1], "couvra_load")
    used = {node for nodes, _ in load.values() for node in nodes}
    assert not used & set(HELD)


@pytest.mark.parametrize("old, new, expected", [
    ("xsapn cap psl vip vss sg13_lv_nmos w=22u", "xsapn cap psl vip vss sg13_lv_nmos w=20u", "xsapn: "),
    ("xtd sump pse sumn vss", "xtd sumn pse sump vss", "xtd: nodes"),
    ("xcbn2 sumn cbn cap_cmim w=5.72u", "xcbn2 sumn cbn cap_cmim w=5.8u", "xcbn2: "),
    ("xsfpn cfp psl vip vss sg13_lv_nmos w=44u l=0.3u", "xsfpn cfp psl vip vss sg13_lv_nmos w=44u l=0.5u", "xsfpn: "),
    ("xffpn cfp vss vcmi vss", "xffpn cfp vss vss vss", "xffpn: nodes"),
    ("xzs sump rsl sumn vss sg13_lv_nmos w=16u", "xzs sump rsl sumn vss sg13_lv_nmos w=12u", "xzs: "),
    ("xzfn cfp rsl cfn vss", "xzfn cfp rsbl cfn vss", "xzfn: nodes"),
    ("xb15n rsl rsx2 vss vss sg13_lv_nmos w=16u", "xb15n rsl rsx2 vss vss sg13_lv_nmos w=8u", "xb15n: "),
])
def test_drift_in_the_load_is_found(texts, old, new, expected):
    mdac_text, load_text = texts
    assert load_text.count(old) == 1
    load = subcircuit(load_text.replace(old, new), "couvra_load")
    found = differences(subcircuit(mdac_text, "couvra_mdac"), load)
    assert len(found) == 1 and found[0].startswith(expected)


def test_new_mdac_device_on_a_plate_is_found(texts):
    mdac_text, load_text = texts
    extra = mdac_text.replace(".ends couvra_mdac", "cwextra cbp vss 2f\n.ends couvra_mdac")
    found = differences(subcircuit(extra, "couvra_mdac"), subcircuit(load_text, "couvra_load"))
    assert found == ["cwextra sits on cbp but is not in the load"]


def test_device_missing_from_the_load_is_found(texts):
    mdac_text, load_text = texts
    lines = [line for line in load_text.splitlines() if not line.startswith("xdbnn ")]
    found = differences(subcircuit(mdac_text, "couvra_mdac"), subcircuit("\n".join(lines), "couvra_load"))
    assert found == ["xdbnn sits on cbn but is not in the load"]


def test_reset_switch_missing_from_the_load_is_found(texts):
    mdac_text, load_text = texts
    lines = [line for line in load_text.splitlines() if not line.startswith("xzs ")]
    found = differences(subcircuit(mdac_text, "couvra_mdac"), subcircuit("\n".join(lines), "couvra_load"))
    assert found == ["xzs sits on rsl sumn sump but is not in the load"]


@pytest.mark.parametrize("text", [
    "",
    ".subckt couvra_load a b\nxm1 a b vss\n",
    ".subckt couvra_load a b\nxm1 a\n.ends\n",
    ".subckt couvra_load a b\nc1 a b\n.ends\n",
    ".subckt couvra_load a b\nc1 a b 1f\nc1 a b 2f\n.ends\n",
])
def test_unreadable_netlist_fails(text):
    with pytest.raises(ValueError):
        subcircuit(text, "couvra_load")
