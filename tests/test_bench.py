import pytest

from stela.verify import bench


def write_run(folder, name, rows):
    path = folder / name / "ngspice.out"
    path.parent.mkdir(parents=True)
    path.write_text("\n".join(["Circuit: * stela", *[f"No. of Data Rows : {count}" for count in rows], "STELA END"]))


def test_count_adds_every_transient_of_every_run(tmp_path):
    write_run(tmp_path, "a", [900, 1200])
    write_run(tmp_path, "b", [450])
    assert bench.count(tmp_path) == (3, 2550)


def test_a_run_folder_without_transients_fails(tmp_path):
    write_run(tmp_path, "a", [])
    with pytest.raises(bench.BenchError):
        bench.count(tmp_path)
    with pytest.raises(bench.BenchError):
        bench.count(tmp_path / "nothing")


def figures(transients, steps, seconds):
    return {"search": {"points": 49, "decks": 2, "transients": transients, "steps": steps, "core_seconds": seconds},
            "proof": {"points": 6, "proved": 6, "transients": 14, "steps": 14000, "core_seconds": 8.0},
            "table_ps": [[1.0, 2.0], [3.0, 4.5]]}


def test_report_gives_each_code_and_the_ratios():
    current = figures(350, 350000, 50.0)
    previous = figures(700, 3500000, 450.0)
    previous["proof"].update(transients=28, steps=60000, core_seconds=18.0)
    previous["table_ps"] = [[1.0, 2.0], [3.0, 4.0]]
    text = bench.render(current, previous, "python -m stela.verify.bench", "abc1234", "def5678")
    assert "| abc1234 | searched | 49 | 2 | 7.14 | 7143 | 1.020 |" in text
    assert "| def5678 | searched | 49 | 2 | 14.29 | 71429 | 9.184 |" in text
    assert "Core-seconds a searched point: 0.111 of the earlier commit's" in text
    assert "Core-seconds a proved point: 0.444 of the earlier commit's" in text
    assert "Largest difference between the two codes' tables: 0.50 ps." in text
