"""The model bench's record reader (python/tempbridge/modelrun.py) and a short run of the model in Icarus."""


import pytest

from tempbridge import modelrun, refloop


def record_lines(vins, m=64):
    lines = []
    for v in vins:
        a, b = refloop.loop(v, m), refloop.loop(-v, m)
        lines.append(f"{v:.9f} {refloop.filter(a, b)} 0 {''.join(map(str, a))} {''.join(map(str, b))} 0.5 0.3")
    return lines


def test_good_record_reads_back(tmp_path):
    p = tmp_path / "r.txt"
    p.write_text("\n".join(record_lines([0.32, -0.1])) + "\nend 2\n")
    convs = modelrun.read_record(p, 64, 2)
    assert [c.code for c in convs] == [1292, -404]
    assert all(c.code == c.python_code() for c in convs)
    assert convs[1].vin == pytest.approx(-0.1)


@pytest.mark.parametrize("text, match", [
    ("{0}\n{1}\n", "end"),                          # the run did not finish
    ("{0}\n{1}\nend 3\n", "end line says 3"),       # a line lost
    ("{0}\n{1}\nend two\n", "garbled"),
    ("{0}\n{1} 7\nend 2\n", "fields"),
    ("{0}\n{1}\nend 2\n", "for 3 inputs"),          # checked against the inputs given (n = 3 below)
])
def test_missing_or_garbled_record_fails(tmp_path, text, match):
    p = tmp_path / "r.txt"
    p.write_text(text.format(*record_lines([0.32, -0.1])))
    with pytest.raises(modelrun.ModelRunError, match=match):
        modelrun.read_record(p, 64, 3 if "for 3" in match else 2)


def test_short_bit_string_and_missing_file_fail(tmp_path):
    a, b = record_lines([0.32, -0.1])
    w = b.split()
    w[3] = w[3][:-1]
    p = tmp_path / "r.txt"
    p.write_text(a + "\n" + " ".join(w) + "\nend 2\n")
    with pytest.raises(modelrun.ModelRunError, match="decisions"):
        modelrun.read_record(p, 64)
    with pytest.raises(modelrun.ModelRunError, match="no record"):
        modelrun.read_record(tmp_path / "none.txt", 64)


def test_model_at_ideal_parameters_is_the_reference_loop(tmp_path):
    # at its defaults the model is the ideal loop: the same decisions and codes as refloop, sign by sign
    convs = modelrun.convert(tmp_path, [0.32, 0.0, -0.1234], 64)
    for c in convs:
        assert c.bits_a == refloop.loop(c.vin, 64)
        assert c.bits_b == refloop.loop(-c.vin, 64)
        assert c.code == c.python_code()
    assert [c.code for c in convs] == [1292, 0, -496]
    # a swapped reference sign (c1 < 0 makes the loop run away) no longer converts
    bad = modelrun.convert(tmp_path / "bad", [0.32], 64, ["+c1=-0.4"])
    assert abs(bad[0].code - 1292) > 100


def test_agree_in_millivolts_either_way():
    # two codes at M = 64 are 2/4032 of Vref: 0.496 mV, whichever side is higher; at M = 512, 7.6 uV
    assert modelrun.agree_mv(1292, 1290, 64) == pytest.approx(0.49603, abs=1e-5)
    assert modelrun.agree_mv(-1290, -1292, 64) == pytest.approx(0.49603, abs=1e-5)
    assert modelrun.agree_mv(1290, 1290, 64) == 0.0
    assert modelrun.agree_mv(2, 0, 512) == pytest.approx(2 / (512 * 511) * 1e3)
    with pytest.raises(modelrun.ModelRunError):
        modelrun.agree_mv(1290.5, 1290, 64)
    with pytest.raises(ValueError):
        modelrun.agree_mv(1, 0, 1)
