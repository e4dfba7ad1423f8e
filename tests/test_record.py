# Sweep record sections

import pytest

from pelvane.measure import MeasurementError
from pelvane.record import record


def test_sections_replace_their_own_copy_only(tmp_path):
    path = tmp_path / "sweeps.md"
    print("writing two sections, then the first again")
    record("alpha", "first run", path)
    record("beta", "other run", path)
    record("alpha", "second run", path)
    text = path.read_text()
    assert text.startswith("# Pelvane sweeps")
    assert "second run" in text and "first run" not in text
    assert text.index("second run") < text.index("other run")
    assert text.count("<!-- begin alpha -->") == 1


def test_bad_section_name_fails(tmp_path):
    with pytest.raises(MeasurementError):
        record("Gain sweep", "text", tmp_path / "sweeps.md")
