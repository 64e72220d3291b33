from menhir import spice


def write_log(folder, text):
    (folder / "run.log").write_text(text)


def test_stalled_reads_the_stop_on_a_short_step(tmp_path):
    write_log(tmp_path, "doAnalyses: TRAN:  Timestep too small; time = 2.355e-09, timestep = 2.5e-24\n")
    assert spice.stalled(tmp_path, "run")


def test_stalled_is_false_for_another_failure(tmp_path):
    write_log(tmp_path, "Error: incomplete or empty netlist\n")
    assert not spice.stalled(tmp_path, "run")


def test_stalled_is_false_without_a_log(tmp_path):
    assert not spice.stalled(tmp_path, "run")
    write_log(tmp_path, "Timestep too small\n")
    assert not spice.stalled(tmp_path, "other")
