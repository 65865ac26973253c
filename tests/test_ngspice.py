from tatrom import ngspice

LINES = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]


def test_start_up_file_holds_the_sign_off_lines(tmp_path):
    path = ngspice.write_spiceinit(tmp_path)
    assert path == tmp_path / ".spiceinit"
    assert path.read_text().splitlines() == LINES


def test_a_run_reads_the_start_up_file(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=4\n")
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\n"
                    "echo \"$ngbehavior $num_threads $numdgt\" > settings.txt\n"
                    "print v(b) > divider.txt\n.endc\n.end\n")
    run = ngspice.run(deck)
    assert run.returncode == 0, run.stdout + run.stderr
    assert (tmp_path / "settings.txt").read_text().split() == ["hsa", "1", "10"]
    assert "v(b) = 7.5000000000e-01" in (tmp_path / "divider.txt").read_text()
