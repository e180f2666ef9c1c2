import numpy as np
import pytest

from bench.post import amplifier_loop as post
from measure.loop import phase_margin
from tests.test_loop_benches import FREQ, two_pole, write_ratio


def write_level(folder, tag, loop, output=None):
    output = post.OUTPUTS[tag] if output is None else output
    (folder / f"op_{tag}.txt").write_text(f" supply output_diff\n 1.2 {output:.10e}\n")
    write_ratio(folder / f"tv_{tag}.txt", "tv", loop)
    # a huge current ratio makes the double injection return the voltage ratio itself
    write_ratio(folder / f"ti_{tag}.txt", "ti", np.full(FREQ.shape, 1e12 + 0j))


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main()
    captured = capsys.readouterr()
    return code, dict(line.split(" = ") for line in captured.out.splitlines()), captured.err


@pytest.mark.parametrize("weak", ["0", "0.8", "-0.8"])
def test_worst_of_the_three_outputs(tmp_path, monkeypatch, capsys, weak):
    for tag in post.OUTPUTS:
        write_level(tmp_path, tag, two_pole(4e6 if tag == weak else 2e7))
    code, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert code == 0
    expected = phase_margin(FREQ, two_pole(4e6)).phase_margin_deg
    assert float(figures["phase_margin_deg"]) == pytest.approx(expected, abs=0.01)
    assert float(figures[f"phase_margin_deg_{post.LABELS[weak]}"]) == pytest.approx(expected, abs=0.01)
    others = [tag for tag in post.OUTPUTS if tag != weak]
    assert all(float(figures[f"phase_margin_deg_{post.LABELS[tag]}"]) > expected + 10 for tag in others)


def test_output_off_its_level_fails(tmp_path, monkeypatch, capsys):
    for tag in post.OUTPUTS:
        write_level(tmp_path, tag, two_pole(2e7))
    write_level(tmp_path, "0.8", two_pole(2e7), output=0.788)
    code, figures, err = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1 and "phase_margin_deg" not in figures and "0.7880" in err


def test_missing_run_fails(tmp_path, monkeypatch, capsys):
    for tag in ("0", "0.8"):
        write_level(tmp_path, tag, two_pole(2e7))
    code, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1 and not figures
