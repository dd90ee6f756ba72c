import pytest

from epitile.spice import SpiceError, logical_lines, number


@pytest.mark.parametrize("text, value", [
    ("0.74u", 0.74e-6), ("1meg", 1e6), ("6e-07", 6e-7), ("1.2fF", 1.2e-15), ("1.2F", 1.2e-15), (".5f", 0.5e-15),
])
def test_numbers(text, value):
    assert number(text, unit="f") == pytest.approx(value)


@pytest.mark.parametrize("text, message", [
    ("0.74x", "no SPICE number"), ("-1f", "no SPICE number"), ("1.2.3f", "no SPICE number"),
    ("1e-15f", "both an exponent and a scale"), ("1e999", "no finite number"), ("1.2fF", "no SPICE number"),
])
def test_bad_numbers(text, message):
    with pytest.raises(SpiceError, match=message):
        number(text)


def test_continuations_joined_and_comments_dropped(tmp_path):
    path = tmp_path / "deck.spice"
    path.write_text("* title\nX1 a b\n+ c\n\n  * note\nC1 a 0 1f\n")
    assert logical_lines(path) == [(2, "X1 a b c"), (6, "C1 a 0 1f")]
    path.write_text("+ c\n")
    with pytest.raises(SpiceError, match="nothing to continue"):
        logical_lines(path)
