"""Tests of the noise budget's shares"""

import pytest

from jinpeak.noise_share import block_shares, main, read_summary


def write_summary(path, lines):
    path.write_text("".join(f"{name} = {value:.10e}\n" for name, value in lines))


def summary_lines(input_rms=3e-4, sink_rms=4e-4):
    total = (input_rms**2 + sink_rms**2 + 1e-4**2 + 1e-4**2) ** 0.5
    return [
        ("noise_uv", total * 1e6),
        ("onoise_total", total),
        ("onoise_total.m.xch.xfront.xcsa.xm1.msky130_fd_pr__nfet_01v8_lvt", input_rms),
        ("onoise_total.m.xch.xfront.xcsa.xm1.msky130_fd_pr__nfet_01v8_lvt.id", input_rms * 0.9),
        ("onoise_total.m.xch.xfront.xcsa.xm3.msky130_fd_pr__pfet_01v8", sink_rms),
        ("onoise_total_r.xch.xfront.xshaper.xsk1.xr1.rbody", 1e-4),
        ("onoise_total_r.xch.xfront.xshaper.xsk1.xr1.rbody_thermal", 1e-4),
        ("onoise_total_rgate", 1e-4),
        ("onoise_total_rgate_thermal", 1e-4),
        ("inoise_total", 1e-3),
    ]


def test_known_shares(tmp_path):
    path = tmp_path / "noise2.txt"
    write_summary(path, summary_lines())
    total, shares = read_summary(path)
    assert shares["xch.xfront.xcsa.xm1"] == pytest.approx(9 / 27, rel=1e-6)
    assert shares["xch.xfront.xcsa.xm3"] == pytest.approx(16 / 27, rel=1e-6)
    assert shares["xch.xfront.xshaper.xsk1.xr1"] == pytest.approx(1 / 27, rel=1e-6)
    assert shares["rgate"] == pytest.approx(1 / 27, rel=1e-6)


def test_blocks_by_prefix(tmp_path):
    path = tmp_path / "noise2.txt"
    write_summary(path, summary_lines())
    _, shares = read_summary(path)
    blocks = block_shares(shares, {"csa": "xch.xfront.xcsa", "shaper": "xch.xfront.xshaper"})
    assert blocks["csa"] == pytest.approx(25 / 27, rel=1e-6)
    assert blocks["shaper"] == pytest.approx(1 / 27, rel=1e-6)
    assert blocks["other"] == pytest.approx(1 / 27, rel=1e-6)


def test_input_share_printed(tmp_path, capsys):
    path = tmp_path / "noise2.txt"
    write_summary(path, summary_lines(input_rms=4e-4, sink_rms=3e-4))
    assert main(["noise_share", str(path), "--input", "xch.xfront.xcsa.xm1"]) == 0
    assert "input_share = 0.5926" in capsys.readouterr().out


def test_elements_short_of_the_total_fail(tmp_path):
    lines = summary_lines()
    lines[1] = ("onoise_total", lines[1][1] * 1.5)
    path = tmp_path / "noise2.txt"
    write_summary(path, lines)
    with pytest.raises(ValueError):
        read_summary(path)
    assert main(["noise_share", str(path), "--input", "xch.xfront.xcsa.xm1"]) == 1


def test_missing_total_device_and_file_fail(tmp_path):
    path = tmp_path / "noise2.txt"
    write_summary(path, summary_lines()[2:])
    assert main(["noise_share", str(path), "--input", "xch.xfront.xcsa.xm1"]) == 1
    write_summary(path, summary_lines())
    assert main(["noise_share", str(path), "--input", "xch.xfront.xcsa.xm9"]) == 1
    assert main(["noise_share", str(tmp_path / "absent.txt"), "--input", "xch.xfront.xcsa.xm1"]) == 1


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "noise2.txt"
    path.write_text("onoise_total = 1e-3\nonoise_total.m.xa.xm1.msky130_fd_pr__nfet_01v8 = abc\n")
    assert main(["noise_share", str(path), "--input", "xa.xm1"]) == 1
