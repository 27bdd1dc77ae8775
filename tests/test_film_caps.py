# -----------------------------------------------------------------------------
# test_film_caps.py    rppd film capacitance moved onto the unit terminals
# -----------------------------------------------------------------------------

import collections
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "film_caps.py"
CASE = ROOT / "tests" / "cases" / "film_caps_units.spice"
sys.path.insert(0, str(SCRIPT.parent))

import film_caps  # noqa: E402
from film_caps import NetlistError  # noqa: E402

AF = 1e-18
FF = 1e-15

# -----------------------------------------------------------------------------
# known answer
# -----------------------------------------------------------------------------

# Total capacitance between each node pair of the case after the move, the
# unchanged wire capacitors included. X0 is the unit A__label0xt0 to
# net_3_0_4_7, X1 net_3_0_4_7__a_600_940t0 to B, X2 RT__label2xt0 to
# VSS__label3xt2, and X3 the dummy VSS__label3xt4 to VSS__label3xt5.
EXPECTED = {
    ("A__label0xt0", "net_3_0_4_7"):                             45 * AF,
    ("A__label0xt0", "VSS"):                                     3 * FF,
    ("net_3_0_4_7", "VSS"):                                      3 * FF,
    ("A__label0xt0", "B__label1xt0"):                            5 * AF,
    ("net_3_0_4_7", "B__label1xt0"):                             5 * AF,
    ("A__label0xt0", "net_3_0_4_7__a_600_940t0"):                0.4 * FF,
    ("A__label0xt0", "B"):                                       0.4 * FF,
    ("net_3_0_4_7", "net_3_0_4_7__a_600_940t0"):                 0.4 * FF,
    ("net_3_0_4_7", "B"):                                        0.4 * FF,
    ("B", "net_3_0_4_7__a_600_940t0"):                           41.5 * AF,
    ("net_3_0_4_7__a_600_940t0", "VSS"):                         2.95 * FF,
    ("B", "VSS"):                                                2.95 * FF,
    ("net_3_0_4_7__a_600_940t0", "RT__label2xt0"):               304 * AF,
    ("net_3_0_4_7__a_600_940t0", "VSS__label3xt2"):              0.3 * FF,
    ("B", "RT__label2xt0"):                                      304 * AF,
    ("B", "VSS__label3xt2"):                                     0.3 * FF,
    ("RT__label2xt0", "RT"):                                     22.5 * AF,
    ("VSS__label3xt2", "RT"):                                    22.5 * AF,
    ("RT__label2xt0", "VSS"):                                    5.15 * FF,
    ("VSS__label3xt2", "VSS"):                                   3.05 * FF,
    ("RT__label2xt0", "VSS__label3xt4"):                         0.35 * FF,
    ("RT__label2xt0", "VSS__label3xt5"):                         0.35 * FF,
    ("VSS__label3xt2", "VSS__label3xt4"):                        0.35 * FF,
    ("VSS__label3xt2", "VSS__label3xt5"):                        0.35 * FF,
    ("VSS__label3xt4", "VSS"):                                   3.85 * FF,
    ("VSS__label3xt5", "VSS"):                                   3.85 * FF,
    ("VSS__label3xt4", "VSS__label3xt5"):                        1 * AF,
    ("A", "B"):                                                  1.1 * FF,
}

FILMS = ["net_1_0_5_13", "net_4_0_5_13", "net_7_0_5_13", "net_10_0_5_13"]

# -----------------------------------------------------------------------------
# helpers
# -----------------------------------------------------------------------------


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def capacitance(path):
    """Capacitance between each unordered node pair of a netlist."""
    pairs = collections.defaultdict(float)
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc":
            pairs[frozenset(words[1:3])] += float(words[3])
    return pairs


def variant(tmp_path, drop=(), add=(), replace=None):
    """The case with lines left out, lines added before .ends, or one line replaced."""
    lines = [line for line in CASE.read_text().splitlines() if line.split()[0] not in drop]
    if replace:
        lines = [replace[1] if line.split()[0] == replace[0] else line for line in lines]
    lines[-1:-1] = list(add)
    path = tmp_path / "variant.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


# -----------------------------------------------------------------------------
# the move
# -----------------------------------------------------------------------------


def test_known_answer(tmp_path):
    target = tmp_path / "netlists" / "film_caps_units.spice"
    result = run(CASE, target)
    assert result.returncode == 0, result.stderr

    found = capacitance(target)
    expected = {frozenset(pair): value for pair, value in EXPECTED.items()}
    assert set(found) == set(expected)
    for pair, value in expected.items():
        assert found[pair] == pytest.approx(value, rel=1e-9), sorted(pair)

    assert "4 films of 4 rppd units" in result.stdout
    assert "5 shares of 0.09 fF from a node to itself dropped" in result.stdout
    assert "4 1e15 Ohm holds dropped" in result.stdout


def test_output_holds_no_film(tmp_path):
    target = tmp_path / "out.spice"
    assert run(CASE, target).returncode == 0
    text = target.read_text()
    assert text.splitlines()[0].startswith("* Generated by layout/film_caps.py")
    assert "Rfloat" not in text and "1e15" not in text
    for film in FILMS:
        assert film not in text
    for line in CASE.read_text().splitlines():
        if line.startswith(("X", "Rw", ".subckt", ".ends")):
            assert line in text


def test_capacitance_is_kept_or_counted(tmp_path):
    target = tmp_path / "out.spice"
    result = run(CASE, target)
    before = sum(capacitance(CASE).values())
    after = sum(capacitance(target).values())
    assert before - after == pytest.approx(87.5 * AF, rel=1e-6)
    assert "5 shares of 0.09 fF" in result.stdout


def test_films_go_to_their_own_units():
    lines, units, capacitors, wires, holds = film_caps.read(CASE)
    films = film_caps.films_of(units, wires, holds)
    terminals = film_caps.assign(units, films, film_caps.coupling(films, capacitors))
    assert terminals == {
        "net_1_0_5_13":  units["X0"][:2],
        "net_4_0_5_13":  units["X1"][:2],
        "net_7_0_5_13":  units["X2"][:2],
        "net_10_0_5_13": units["X3"][:2],
    }


# -----------------------------------------------------------------------------
# refusals
# -----------------------------------------------------------------------------


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "none.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "no such netlist" in result.stderr
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("line", ["L1 A B 1n", "+ w=1u", ".include other.spice", "D1 VSS A dantenna",
                                  "X9 A B VSS rhigh l=1u w=1u", "Cw99 A B 1f"])
def test_unknown_line_fails(tmp_path, line):
    with pytest.raises(NetlistError):
        film_caps.rewrite(variant(tmp_path, add=[line]), tmp_path / "out.spice")


def test_film_of_no_unit_fails(tmp_path):
    with pytest.raises(NetlistError, match="net_10_0_5_13 couples to the terminal nets of no rppd unit"):
        film_caps.rewrite(variant(tmp_path, drop=["X3"]), tmp_path / "out.spice")


def test_film_between_two_units_fails(tmp_path):
    # B's track now couples to X0's film nearly as much as X0's own heads
    path = variant(tmp_path, replace=("Cw3", "Cw3 B__label1xt0 net_1_0_5_13 3e-17"))
    with pytest.raises(NetlistError, match="net_1_0_5_13 fits units on"):
        film_caps.rewrite(path, tmp_path / "out.spice")


def test_two_films_on_one_unit_fail(tmp_path):
    # without its heads, X1's film is taken by X2, which RT's track couples to it
    path = variant(tmp_path, drop=["Cw5", "Cw6"])
    with pytest.raises(NetlistError, match=r"on B net_3_0_4_7 \(X1\) take 0; 1 on RT VSS \(X2\) take 2"):
        film_caps.rewrite(path, tmp_path / "out.spice")


def test_held_terminal_fails(tmp_path):
    path = variant(tmp_path, add=["Rfloat9 net_3_0_4_7 0 1e15"])
    with pytest.raises(NetlistError, match="not floating"):
        film_caps.rewrite(path, tmp_path / "out.spice")


def test_hold_between_nodes_fails(tmp_path):
    path = variant(tmp_path, replace=("Rfloat0", "Rfloat0 net_1_0_5_13 VSS 1e15"))
    with pytest.raises(NetlistError, match="holds no node to ground"):
        film_caps.rewrite(path, tmp_path / "out.spice")


def test_cli_reports_refusal(tmp_path):
    result = run(variant(tmp_path, drop=["X3"]), tmp_path / "out.spice")
    assert result.returncode != 0
    assert result.stderr.startswith("film_caps: film net_10_0_5_13")
