import math

import pytest

from leash import mismatch


def test_kit_coefficients():
    # sg13g2_hv_nmos_delvto_mm and sg13g2_hv_pmos_delvto_mm of the kit's mismatch library
    assert mismatch.vt_coefficient("nmos") == 0.007
    assert mismatch.vt_coefficient("pmos") == 0.0045


def test_pair_offset_by_hand():
    # sqrt(2) 7 mV um / sqrt(2 um x 4 um) = 3.5 mV
    assert mismatch.pair_offset_sigma("nmos", 2.0, 4.0) == pytest.approx(0.0035, rel=1e-12)
    assert mismatch.pair_offset_sigma("nmos", 4.0, 2.0) == mismatch.pair_offset_sigma("nmos", 2.0, 4.0)
    assert mismatch.pair_offset_sigma("pmos", 1.0, 1.0) == pytest.approx(math.sqrt(2) * 0.0045)


@pytest.mark.parametrize("text, message", [
    ("", "0 lines of sg13g2_hv_nmos_delvto_mm"),
    (".param sg13g2_hv_nmos_delvto_mm = 0.007\n.param sg13g2_hv_nmos_delvto_mm = 0.008\n", "2 lines"),
    (".param sg13g2_hv_nmos_delvto_mm = 7mV\n", "unparsed"),
    (".param sg13g2_hv_nmos_delvto_mm = 7\n", "7.0 V um"),
])
def test_garbled_library_fails(text, message, tmp_path):
    path = tmp_path / "mismatch.lib"
    path.write_text(text)
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.vt_coefficient("nmos", path)


def test_missing_library_or_kit_fails(tmp_path, monkeypatch):
    with pytest.raises(mismatch.MismatchError, match="cannot read"):
        mismatch.vt_coefficient("nmos", tmp_path / "none.lib")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(mismatch.MismatchError, match="PDK_ROOT"):
        mismatch.vt_coefficient("nmos")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(mismatch.MismatchError, match="cannot read"):
        mismatch.vt_coefficient("nmos")
