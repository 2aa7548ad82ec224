from tooling import run_tool

HEADER = "* run at sf, 1.1 V, 70 C\n.option seed=3\n.param vdd=1.1\n.include cells.spice\n"
BODY = "xbf a b c inibit_bitcell\n.end\n"


def test_header_cells_and_body_in_order(tmp_path):
    (tmp_path / "run.sp").write_text(HEADER + ".param wval=0\nxp0 a b inibit_pair\n.end\n")
    (tmp_path / "body.inc").write_text(BODY)
    (tmp_path / "cell.spice").write_text(".subckt inibit_bitcell a b c\n.ends\n")
    out = tmp_path / "second.cir"
    result = run_tool("lone_cell.py", tmp_path / "run.sp", tmp_path / "body.inc", out, "--include", tmp_path / "cell.spice")
    assert result.returncode == 0, result.stderr
    assert out.read_text() == HEADER + f".include {tmp_path / 'cell.spice'}\n" + BODY


def test_a_deck_without_the_header_line_fails(tmp_path):
    (tmp_path / "run.sp").write_text("* title\n.param vdd=1.1\nxp0 a b inibit_pair\n.end\n")
    (tmp_path / "body.inc").write_text(BODY)
    result = run_tool("lone_cell.py", tmp_path / "run.sp", tmp_path / "body.inc", tmp_path / "second.cir")
    assert result.returncode == 2
    assert not (tmp_path / "second.cir").exists()


def test_a_body_without_end_fails(tmp_path):
    (tmp_path / "run.sp").write_text(HEADER)
    (tmp_path / "body.inc").write_text("xbf a b c inibit_bitcell\n")
    result = run_tool("lone_cell.py", tmp_path / "run.sp", tmp_path / "body.inc", tmp_path / "second.cir")
    assert result.returncode == 2


def test_a_missing_cell_file_fails(tmp_path):
    (tmp_path / "run.sp").write_text(HEADER)
    (tmp_path / "body.inc").write_text(BODY)
    result = run_tool("lone_cell.py", tmp_path / "run.sp", tmp_path / "body.inc", tmp_path / "second.cir",
                      "--include", tmp_path / "nothing.spice")
    assert result.returncode == 2
    assert "nothing.spice" in result.stderr
