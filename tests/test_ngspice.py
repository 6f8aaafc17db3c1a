from pathlib import Path

import pytest

from chavra import ngspice

DIVIDER = """\
* divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
{write}
.endc
.end
"""


def test_good_run_returns_the_log(tmp_path):
    log = ngspice.run(DIVIDER.format(write="wrdata out.txt v(b)"), tmp_path / "run", outputs=["out.txt"])
    assert "Circuit: * divider" in log
    fields = (tmp_path / "run" / "out.txt").read_text().split()
    assert float(fields[-1]) == pytest.approx(0.5)


def test_run_folder_holds_one_thread_and_the_log(tmp_path):
    ngspice.run(DIVIDER.format(write="wrdata out.txt v(b)"), tmp_path / "run", outputs=["out.txt"], name="divider")
    assert "set num_threads=1" in (tmp_path / "run" / ".spiceinit").read_text().splitlines()
    assert (tmp_path / "run" / "divider.cir").is_file()
    assert (tmp_path / "run" / "divider.log").is_file()


def test_stale_outputs_are_cleared(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "out.txt").write_text("0 0.5\n")
    with pytest.raises(ngspice.SimulationError, match="wrote no out.txt"):
        ngspice.run(DIVIDER.format(write="print v(b)"), folder, outputs=["out.txt"])


def test_missing_output_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="wrote no out.txt") as error:
        ngspice.run(DIVIDER.format(write="print v(b)"), tmp_path / "run", outputs=["out.txt"])
    assert str(tmp_path / "run" / "run.cir") in str(error.value)


def test_empty_output_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="wrote no out.txt"):
        ngspice.run(DIVIDER.format(write="shell touch out.txt"), tmp_path / "run", outputs=["out.txt"])


def test_deck_with_an_error_fails(tmp_path):
    deck = "* unknown cell\nv1 a 0 1\nx1 a 0 nokit_cell\n.op\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="unknown subckt: x1 a 0 nokit_cell"):
        ngspice.run(deck, tmp_path / "run")


def test_error_in_control_fails_even_with_exit_zero(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no such vector"):
        ngspice.run(DIVIDER.format(write="wrdata out.txt v(nowhere)"), tmp_path / "run")


def test_failed_measure_fails(tmp_path):
    deck = """\
* measure that never triggers
v1 a 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.tran 0.1n 20n
.meas tran late when v(b)=5 rise=1
.end
"""
    with pytest.raises(ngspice.SimulationError, match="measure +late"):
        ngspice.run(deck, tmp_path / "run")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice.shutil, "which", lambda name: None)
    with pytest.raises(ngspice.SimulationError, match="ngspice is not on PATH"):
        ngspice.run(DIVIDER.format(write=""), tmp_path / "run")


def test_model_library_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ngspice.SimulationError, match="PDK_ROOT is not set"):
        ngspice.model_library()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ngspice.SimulationError, match="no such model library"):
        ngspice.model_library()


def test_model_library_of_this_machine():
    library = ngspice.model_library()
    assert library.name == "sky130.lib.spice" and Path(library).is_file()


# Printed files

PRINTED = r"\s*(\w+)_(\d+)\s*=\s*(\S+)\s*"


def test_printout_is_read(tmp_path):
    path = tmp_path / "op_0.txt"
    path.write_text("mp1_id_0 = 1.5e-07\n\nmn1_gm_0 = -2.0e-06\n")
    assert ngspice.read_printout(path, PRINTED) == [(("mp1_id", "0"), 1.5e-07), (("mn1_gm", "0"), -2.0e-06)]


@pytest.mark.parametrize("text, reason", [
    ("mp1_id_0 = 1.5e-07\nmp1_id_0 = 1.6e-07\n", "mp1_id: given twice"),
    ("mp1_id_0 = inf\n", "mp1_id: 'inf' is not a number"),
    ("mp1_id_0 = 1.5e-07A\n", "'1.5e-07A' is not a number"),
    ("Error: no such vector\n", "line not understood"),
])
def test_bad_printout_fails(tmp_path, text, reason):
    path = tmp_path / "op_0.txt"
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError, match=reason):
        ngspice.read_printout(path, PRINTED)


def test_missing_printout_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="No such file"):
        ngspice.read_printout(tmp_path / "op_0.txt", PRINTED)
