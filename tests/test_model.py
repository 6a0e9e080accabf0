import pytest

from hoypix import model


def test_ac_row_reads_the_single_row(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 1.0000000000e+07  5.9279742462e+04 -2.6346873390e+04 \n")
    assert model.ac_row(path, 10e6, 3) == pytest.approx([10e6, 5.9279742462e4, -2.6346873390e4])


@pytest.mark.parametrize("text", [
    "",
    " 1.0e+07  5.9e+04 \n",
    " 1.0e+07  5.9e+04 -2.6e+04 \n 1.0e+07  5.9e+04 -2.6e+04 \n",
    " 1.0e+08  5.9e+04 -2.6e+04 \n",
    " 1.0e+07  nan -2.6e+04 \n",
])
def test_ac_row_refuses_a_missing_extra_or_garbled_row(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        model.ac_row(path, 10e6, 3)
