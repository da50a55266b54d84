"""Tests of the spectrum record"""

import json
import random

import pytest

from jinpeak.spectrum import line_fwhm, load


def test_fwhm_of_a_gaussian_line():
    generator = random.Random(3)
    energies = [generator.gauss(122.0, 1.0) for _ in range(20000)]
    width, centre = line_fwhm(energies, 122.0)
    assert width == pytest.approx(2.3548, rel=0.03)
    assert centre == pytest.approx(122.0, abs=0.05)


def test_fwhm_ignores_a_pileup_tail():
    generator = random.Random(4)
    energies = [generator.gauss(60.0, 0.5) for _ in range(20000)]
    energies += [generator.uniform(60.0, 70.0) for _ in range(500)]
    width, _ = line_fwhm(energies, 60.0)
    assert width == pytest.approx(1.177, rel=0.05)


def test_missing_line_gives_none():
    assert line_fwhm([10.0] * 500, 122.0) is None


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps({"parameters": {}, "curves": {}}))
    with pytest.raises(ValueError):
        load(path)
    with pytest.raises(OSError):
        load(tmp_path / "absent.json")
