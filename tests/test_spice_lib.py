import subprocess

import pytest

from conftest import ROOT

PRELUDE = f"""
proc fail {{message}} {{ puts stderr "fail: $message"; exit 1 }}
source {ROOT / "layout" / "lib" / "script.tcl"}
source {ROOT / "layout" / "lib" / "spice.tcl"}
"""


def tcl(body):
    return subprocess.run(["tclsh"], input=PRELUDE + body, capture_output=True, text=True, timeout=30)


# ngspice 45 reads a resistor of "1e" as 1 Ohm (a run of R1 a 0 1e across 1 V gave 1 A), so a
# bare e after the mantissa is a trailing letter, not a broken exponent.
@pytest.mark.parametrize("word, value", [
    ("010", 10.0), ("2.5u", 2.5e-6), ("-3meg", -3e6), ("1mil", 25.4e-6), ("10uF", 10e-6), (".5", 0.5),
    ("1e", 1.0)])
def test_spice_number(word, value):
    result = tcl(f"puts [spice::number {word}]")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("word", ["u5", "1..2", "", "-", "e5"])
def test_spice_number_refuses(word):
    result = tcl(f"puts \"<[spice::number {{{word}}}]>\"")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "<>"


def test_expression_reads_parameters_and_precedence():
    result = tcl("puts [spice::evaluate {{(w - 1u)/2 * n}} {w 5e-6 n 3}]")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(6e-6)


@pytest.mark.parametrize("braced, words", [
    ("{sqrt(4)}", "unknown parameter 'sqrt'"),
    ("{w/0}", "division by zero"),
    ("{w*}", "an operand is missing at the end"),
    ("{[exec echo ran]}", "cannot read '[exec"),
])
def test_expression_refuses(braced, words):
    result = tcl(f"if {{[catch {{spice::evaluate {{{braced}}} {{w 1}}}} message]}} {{puts $message}} else {{puts ok}}")
    assert result.returncode == 0, result.stderr
    assert words in result.stdout and "ok" != result.stdout.strip()


@pytest.mark.parametrize("word, value", [("010", 10.0), ("-1.5e-05", -1.5e-5)])
def test_output_number(word, value):
    result = tcl(f"puts [output_number {word} here]")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == value


@pytest.mark.parametrize("word", ["1e999", "abc", "1.0V", "0x10"])
def test_output_number_refuses(word):
    result = tcl(f"puts [output_number {word} here]")
    assert result.returncode == 1
    assert result.stderr.startswith("fail: here: ") and "is not a number" in result.stderr
