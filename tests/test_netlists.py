"""The house rules of INUSO's hand-written netlists (spice/*.spice), which no
simulator checks: only the three allowed kit devices, junction areas on
every MOS, no m= on a subcircuit of the project's own, the ports that the
architecture fixes, and an estimated wire load on every internal net of a
block that is not drawn yet."""
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
DEVICES = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1"}
PORTS = {
    "inuso_bias": "ibias vbn vdd vss",
    "inuso_clkgen": "clk vbn p1 p1b p1d p1db p2 p2b p2d p2db vdd vss",
    "inuso_sw": "vin vref vcm sum vo p1 p1b p1d p1db p2 p2b p2d p2db q cal swap rst_n vdd vss",
    "inuso_amp": "inp inn out x1 x2 vbn vdd vss",
    "inuso_trim": "trim0 trim1 trim2 trim3 trim4 vbn x1 x2 vdd vss",
    "inuso_core": "inp inn out trim0 trim1 trim2 trim3 trim4 vbn vdd vss",
    "inuso_comp": "vo vcm p1 p1b clk rst_n q vbn vdd vss",
    "inuso_mod": "vin vref vcm ibias clk rst_n cal swap trim0 trim1 trim2 trim3 trim4 q vdd vss",
}


def lines(path):
    """Whole lines with continuations joined and comments dropped."""
    text = re.sub(r"\n\+", " ", path.read_text())
    return [re.sub(r"\s\$.*|;.*", "", line).strip() for line in text.split("\n")
            if line.strip() and not line.lstrip().startswith("*")]


def subcircuits(path):
    """{name: (ports, [element lines])} of one file."""
    found, inside = {}, None
    for line in lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower()
            found[inside] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0].lower() == ".ends":
            inside = None
        elif inside and words[0][0].lower() in "xmcr":
            found[inside][1].append(words)
    return found


ALL = {name: body for path in sorted(SPICE.glob("*.spice")) for name, body in subcircuits(path).items()}


def test_every_block_is_there_with_its_ports():
    missing = [name for name in PORTS if name not in ALL]
    assert not missing, f"no .subckt for {missing}"
    for name, ports in PORTS.items():
        assert " ".join(ALL[name][0]).lower() == ports, f"{name} has ports {' '.join(ALL[name][0])}"


@pytest.mark.parametrize("name", sorted(ALL))
def test_devices_and_instances(name):
    for words in ALL[name][1]:
        plain = [w for w in words[1:] if "=" not in w]
        keys = {w.split("=")[0].lower() for w in words[1:] if "=" in w}
        kind = plain[-1].lower()
        letter = words[0][0].lower()
        if letter in "mr":
            pytest.fail(f"{name}: {words[0]} is a bare {'MOS' if letter == 'm' else 'resistor'}; only kit subcircuits are allowed")
        if letter == "c":
            assert words[0].upper().startswith("CW"), f"{name}: {words[0]}: a plain capacitor must be an estimated wire load named CW..."
            continue
        if kind.startswith("sky130"):
            assert kind in DEVICES, f"{name}: {words[0]} uses {kind}, which the specification does not allow"
            if "fet" in kind:
                assert {"ad", "as", "pd", "ps", "w", "l"} <= keys, f"{name}: {words[0]} lacks one of w l ad as pd ps"
        else:
            assert kind in ALL, f"{name}: {words[0]} instantiates {kind}, defined nowhere in spice/"
            assert not keys & {"m", "mult"}, f"{name}: {words[0]} has m= on a subcircuit of the project's own"


# Drawn blocks carry no wire loads: their extraction gives the wiring, and LVS refuses ideal elements.
DRAWN = {"inuso_amp", "inuso_trim", "inuso_core"}


@pytest.mark.parametrize("name", [n for n in PORTS if n not in DRAWN | {"inuso_mod"}])
def test_every_internal_net_has_a_wire_load(name):
    ports, elements = ALL[name]
    nets, loaded = {}, set()
    for words in elements:
        plain = [w for w in words[1:] if "=" not in w]
        if words[0].upper().startswith("CW"):
            loaded.update(n.lower() for n in plain[:2])
            continue
        for net in plain[:-1]:
            nets[net.lower()] = nets.get(net.lower(), 0) + 1
    internal = [net for net, count in nets.items() if count > 1 and net not in {p.lower() for p in ports} and net not in ("0", "gnd")]
    bare = sorted(net for net in internal if net not in loaded)
    assert not bare, f"{name}: internal nets with no estimated wire load: {bare}"


def test_generated_trim_netlist_is_its_scripts_output():
    import subprocess, sys
    made = subprocess.run([sys.executable, str(SPICE / "inuso_trim.py"), "--stdout"],
                          capture_output=True, text=True, check=True).stdout
    assert made == (SPICE / "inuso_trim.spice").read_text(), \
        "spice/inuso_trim.spice differs from what spice/inuso_trim.py writes: run the script"
