from pathlib import Path

import pytest

from kerbuf import netlist, trim_bench


def m1_table(code_gm):
    """M1 gm for every code, temperature and supply; code_gm maps (code, temp, vdd) to a value."""
    table = {}
    for code in range(16):
        for temp in trim_bench.SPREAD_TEMP:
            for vdd in trim_bench.SPREAD_VDD:
                table[(code, float(temp), float(vdd))] = code_gm.get((code, temp, vdd), 100e-6)
    return table


def test_error_at_the_tester_point():
    at_tester, spread = trim_bench.errors(m1_table({(8, 27, 3.3): 102e-6}), 8)
    assert at_tester == pytest.approx(2.0)
    assert spread == pytest.approx(2.0)


def test_spread_picks_the_worst_in_both_orders():
    low_first = m1_table({(8, -40, 3.0): 94e-6, (8, 105, 3.6): 103e-6})
    high_first = m1_table({(8, -40, 3.0): 103e-6, (8, 105, 3.6): 94e-6})
    assert trim_bench.errors(low_first, 8)[1] == pytest.approx(6.0)
    assert trim_bench.errors(high_first, 8)[1] == pytest.approx(6.0)


def test_spread_reads_the_chosen_code_only():
    table = m1_table({(9, 105, 3.6): 80e-6})
    assert trim_bench.errors(table, 8)[1] == pytest.approx(0.0)
    assert trim_bench.errors(table, 9)[1] == pytest.approx(20.0)


def ngspice_lines(tester=32, m1=16 * 9):
    lines = [f"tester {k // 2} {0.64 + 0.02 * (k % 2)} {7e-6 + k * 1e-9}" for k in range(tester)]
    points = [(c, t, v) for c in range(16) for t in trim_bench.SPREAD_TEMP for v in trim_bench.SPREAD_VDD]
    lines += [f"m1 {c} {t} {v} 1e-4" for c, t, v in points[:m1]]
    return "\n".join(["Circuit: trim bench"] + lines + ["Note: done"])


def test_parse_counts_every_point():
    tester, m1 = trim_bench.parse(ngspice_lines())
    assert len(tester) == 32 and len(m1) == 144
    assert tester[1] == (0, pytest.approx(0.66), pytest.approx(7.001e-6))


def test_parse_short_output_fails():
    with pytest.raises(trim_bench.BenchError, match="31 tester points"):
        trim_bench.parse(ngspice_lines(tester=31))


def test_parse_garbled_line_fails():
    with pytest.raises(trim_bench.BenchError, match="unparsed"):
        trim_bench.parse(ngspice_lines() + "\nm1 3 27 3.3 lots")


CASES = Path(__file__).parent / "cases"
PORTS = ["vdd", "vss", "trim3", "trim2", "trim1", "trim0", "vbn", "gm_gate", "gm_drain"]


def test_deck_sums_the_fingers_in_one_let():
    found = netlist.find_reference((CASES / "bias_extracted.spice").read_text())
    text = trim_bench.deck("header.spice", "cells.spice", PORTS, netlist.gm_sum("xbias", found))
    lets = [line for line in text.splitlines() if line.startswith("let gm1")]
    assert len(lets) == 16 * 9
    assert set(lets) == {
        "let gm1 = @n.xbias.x2.nsg13_hv_nmos[gm] + @n.xbias.x3.nsg13_hv_nmos[gm]"
        " + @n.xbias.x6.nsg13_hv_nmos[gm] + @n.xbias.x7.nsg13_hv_nmos[gm]"
    }


def run_main(monkeypatch, tmp_path, cells, schematic):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / cells))
    monkeypatch.setattr(trim_bench, "SCHEMATIC", str(CASES / schematic))

    def no_simulation(*args, **kwargs):
        raise AssertionError("ngspice was started")

    monkeypatch.setattr(trim_bench, "run_ngspice", no_simulation)
    return trim_bench.main()


def test_stray_device_stops_the_bench(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, "bias_extracted_stray.spice", "bias_schematic.spice") == 1
    assert "total width of 42u" in capsys.readouterr().err


def test_missing_schematic_stops_the_bench(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, "bias_extracted.spice", "no_such_netlist.spice") == 1
    assert "no_such_netlist.spice" in capsys.readouterr().err


MACRO_PORTS = ["vdd", "vss", "inp", "inn", "out", "trim3", "trim2", "trim1", "trim0", "vbn", "gm_gate", "gm_drain"]


def test_tester_deck_reaches_the_macro_through_its_pins():
    lines = trim_bench.deck("header.spice", "cells.spice", MACRO_PORTS, None, macro=True).splitlines()
    assert "xdut vdd vss inp out out trim3 trim2 trim1 trim0 vbn gm_gate gm_drain kerbuf" in lines
    assert not [line for line in lines if line.startswith(("xbias", "xload"))]
    assert {"rsource source inp 1k", "cload out 0 50p", "rload out mid 2k", "vmid mid 0 1.65"} <= set(lines)
    assert {"vdrain drain_force gm_drain 0", "vgate gm_gate gate_force 0"} <= set(lines)
    assert sum(line == "op" for line in lines) == 32


def test_macro_deck_reads_no_m1():
    with pytest.raises(trim_bench.BenchError, match="bias generator alone"):
        trim_bench.deck("header.spice", "cells.spice", MACRO_PORTS, "@n.x[gm]", macro=True)


def test_tester_code_follows_the_netlist(monkeypatch, tmp_path):
    """The macro's netlist is measured whole, a netlist without kerbuf on the bias generator."""
    seen = []

    def tester_run(folder, text, name):
        seen.append(text.splitlines()[0])
        # monitor gm of 86 uS at code 0 rising by 2 uS a code
        return "\n".join(f"tester {code} {side * 0.01} {1e-6 + side * 0.01 * (86e-6 + 2e-6 * code)}"
                         for code in range(16) for side in (-1, 1))

    monkeypatch.setattr(trim_bench, "run_ngspice", tester_run)
    macro = tmp_path / "macro.spice"
    macro.write_text(".subckt kerbuf " + " ".join(MACRO_PORTS) + "\n.ends\n")
    assert trim_bench.tester_code(str(tmp_path), "header.spice", str(macro)).code == 7
    trim_bench.tester_code(str(tmp_path), "header.spice", str(CASES / "bias_extracted.spice"))
    assert seen == ["* trim bench for kerbuf", "* trim bench for bias_generator"]
