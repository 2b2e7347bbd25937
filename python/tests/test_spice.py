from pyrstep import spice


def test_background_folders_start_nice_and_others_do_not(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "_background", set())
    monkeypatch.setattr(spice, "_foreground", set())
    cases = tmp_path / "loop" / "arbiter"
    spice.in_background(cases)
    assert spice.command(cases, "a.sp") == ["nice", "-n", str(spice.BACKGROUND_NICE), "ngspice", "-b", "a.sp"]
    assert spice.command(cases / "run3", "a.sp")[:2] == ["nice", "-n"]
    assert spice.command(tmp_path / "loop" / "loop", "loop.sp") == ["ngspice", "-b", "loop.sp"]
    assert spice.command(tmp_path / "loop" / "arbiter_x", "a.sp") == ["ngspice", "-b", "a.sp"]
    assert spice.command(tmp_path / "loop", "a.sp") == ["ngspice", "-b", "a.sp"]




def test_foreground_folder_inside_a_background_one_starts_at_the_bench_niceness(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "_background", set())
    monkeypatch.setattr(spice, "_foreground", set())
    work = tmp_path / "loop" / "tt"
    spice.in_background(work)
    spice.in_foreground(work / "loop")
    assert spice.command(work / "counts", "c.sp")[:2] == ["nice", "-n"]
    assert spice.command(work / "loop", "loop.sp") == ["ngspice", "-b", "loop.sp"]
    assert spice.command(work / "loop_x", "c.sp")[:2] == ["nice", "-n"]
