import pytest

from probiq.extraction import ExtractionError, merge_fingers, value

CASES = "tests/cases"


def merged():
    return merge_fingers(open(f"{CASES}/extracted_fingers.spice").read())


def words_of(text, name):
    line = next(line for line in text.splitlines() if line.split()[0] == name)
    return dict(word.split("=") for word in line.split()[6:]), line.split()[:6]


def test_values_take_their_scale():
    assert value("9.5u") == pytest.approx(9.5e-6)
    assert value("0.29125n") == pytest.approx(2.9125e-10)
    assert value("1e-15") == pytest.approx(1e-15)
    assert value("2meg") == pytest.approx(2e6)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3u", "5x"])
def test_garbled_values_fail(text):
    with pytest.raises(ExtractionError):
        value(text)


def test_parallel_fingers_become_one_device():
    text, fingers, devices = merged()
    assert (fingers, devices) == (5, 4)
    parameters, head = words_of(text, "X1")
    assert head == ["X1", "outp", "inp", "vssa", "vssa", "sg13_hv_nmos"]
    assert value(parameters["w"]) == pytest.approx(11e-6)
    assert parameters["ng"] == "2" and parameters["l"] == "0.45u"


def test_a_finger_turned_round_adds_its_drain_to_the_drain():
    text, _, _ = merged()
    parameters, _ = words_of(text, "X1")
    # X2 has its drain on vssa, the merged device's source
    assert value(parameters["ad"]) == pytest.approx(1e-12 + 4e-12)
    assert value(parameters["as"]) == pytest.approx(2e-12 + 3e-12)
    assert value(parameters["pd"]) == pytest.approx(6e-6 + 16e-6)
    assert value(parameters["ps"]) == pytest.approx(12e-6 + 14e-6)


def test_other_gates_lengths_and_models_stay_apart():
    text, _, _ = merged()
    names = [line.split()[0] for line in text.splitlines() if "sg13_hv" in line]
    assert names == ["X1", "X3", "X4", "X5"]


def test_capacitors_and_other_lines_are_kept():
    text, _, _ = merged()
    assert "X0 inn n1n cap_cmim l=5.8u w=5.8u" in text.splitlines()
    assert "Cw0 outp vssa 3.7e-14" in text.splitlines()
    assert text.splitlines()[-1] == ".ends biquad_hq"


@pytest.mark.parametrize("line", ["X9 a b c d sg13_hv_nmos w=1u l=0.45u ng=2",
                                  "X9 a b c d sg13_hv_nmos w=1u",
                                  "X9 a b c d sg13_hv_nmos w=1u l=0.45u junk"])
def test_unmergeable_devices_fail(line):
    with pytest.raises(ExtractionError):
        merge_fingers(line + "\n")
