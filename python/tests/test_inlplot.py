import pytest

from pyrstep import inlplot


def write_inl(path, values):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = ["code,delay_ps,inl_pct,vstart_v"] + [f"{k},{100 + k:.1f},{v},0.3" for k, v in enumerate(values)]
    path.write_text("\n".join(rows) + "\n")


def write_circuits(folder, rows):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["circuit,frequency_ghz,search,trim,residual_steps,inl_pct,codes_ordered,moves_ok,overlap_pct,failed"]
    lines += [",".join(str(x) for x in (tuple(row) + ("",) * (10 - len(row)))) for row in rows]
    (folder / "circuits.csv").write_text("\n".join(lines) + "\n")


def test_read_inl_in_code_order_and_garbled_input_fails(tmp_path):
    values = [0.01 * k for k in range(32)]
    write_inl(tmp_path / "inl.csv", values)
    assert inlplot.read_inl(tmp_path / "inl.csv") == pytest.approx(values)
    write_inl(tmp_path / "short.csv", values[:31])
    with pytest.raises(ValueError):
        inlplot.read_inl(tmp_path / "short.csv")
    (tmp_path / "bad.csv").write_text("code,inl_pct\n0,x\n")
    with pytest.raises(ValueError):
        inlplot.read_inl(tmp_path / "bad.csv")
    with pytest.raises(ValueError):
        inlplot.read_inl(tmp_path / "none.csv")


def test_seeds_table_counts_a_miss_whichever_seed_holds_it(tmp_path):
    for order in ((0.9, 1.7), (1.7, 0.9)):
        folder = tmp_path / f"run{order[0]}"
        write_circuits(folder, [("nominal", 4.0, 9, 10, "+0.10", 0.5, 1, 1, 0.01),
                                ("seed1", 4.0, 9, 9, "-0.40", order[0], 1, 1, 0.02),
                                ("seed2", 4.0, 8, 9, "+0.30", order[1], 1, "", "")])
        text = inlplot.seeds_table(folder)
        assert "1 of 3 missed" in text
        assert "0.900 to 1.700" in text
        assert "at most 0.40" in text


def test_seeds_table_lists_a_seed_not_judged_as_a_miss(tmp_path):
    write_circuits(tmp_path, [("nominal", 4.0, 9, 10, "+0.10", 0.5, 1, 1, 0.01),
                              ("seed1", 4.0, "", "", "", "", "", "", "", "trim4g_0: vstart still moving"),
                              ("seed2", 4.0, 8, 9, "+0.30", 1.2, 1, 1, 0.02)])
    text = inlplot.seeds_table(tmp_path)
    assert "not judged: trim4g_0: vstart still moving" in text
    assert "1 of 3 missed: seed1 at 4 GHz" in text
    assert "Over 1 judged seeds" in text and "1.200 to 1.200" in text


def test_seeds_table_refuses_a_seed_not_judged_with_figures(tmp_path):
    write_circuits(tmp_path, [("nominal", 4.0, 9, 10, "+0.10", 0.5, 1, 1, 0.01),
                              ("seed1", 4.0, 9, 9, "-0.40", 0.9, 1, 1, 0.02, "its run stopped")])
    with pytest.raises(ValueError):
        inlplot.seeds_table(tmp_path)


def test_seeds_table_needs_a_seed_and_its_file(tmp_path):
    write_circuits(tmp_path / "a", [("nominal", 4.0, 9, 10, "+0.10", 0.5, 1, 1, 0.01)])
    with pytest.raises(ValueError):
        inlplot.seeds_table(tmp_path / "a")
    with pytest.raises(FileNotFoundError):
        inlplot.seeds_table(tmp_path / "empty")


def test_plot_writes_a_png_and_marks_a_missing_run(tmp_path):
    folder = tmp_path / "bench"
    write_inl(folder / "tt_temp_-40.0" / "nominal" / "codes4g" / "inl.csv", [0.1] * 16 + [-0.1] * 16)
    write_inl(folder / "tt_temp_-40.0" / "nominal" / "codes2g" / "inl.csv", [0.2] * 16 + [-0.2] * 16)
    inlplot.inl_plot(folder, tmp_path / "inl.png")
    assert (tmp_path / "inl.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
