import pytest

from turlix.bench import guess


def values(card):
    words = card.split()
    assert words[0] == ".nodeset"
    return {word.split("=")[0]: float(word.split("=")[1]) for word in words[1:]}


def test_every_loop_node_is_guessed():
    found = values(guess.nodeset("tt", "3.3"))
    assert set(found) == {f"v(xdut.{net.lower()})" for net in guess.NETS}


def test_guess_follows_the_loop():
    found = values(guess.nodeset("ss_wcs_cold", "3.0"))
    # B is two base-emitter drops up, A and C one
    assert 0.5 < found["v(xdut.a)"] < 0.9
    assert found["v(xdut.b)"] == pytest.approx(found["v(xdut.a)"] + found["v(xdut.c)"], abs=0.05)
    assert found["v(xdut.k)"] < 3.0


def test_cold_corner_guesses_higher_base_voltages_than_hot():
    cold = values(guess.nodeset("ss_wcs_cold", "3.0"))
    hot = values(guess.nodeset("ss_wcs_hot", "3.0"))
    assert cold["v(xdut.a)"] > hot["v(xdut.a)"] + 0.1


def test_unknown_corner_fails():
    with pytest.raises(guess.GuessError, match="nokit_corner"):
        guess.nodeset("nokit_corner", "3.3")


def test_garbled_supply_fails():
    with pytest.raises(guess.GuessError):
        guess.nodeset("tt", "three")


def test_environment_must_name_corner_and_supply(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    with pytest.raises(guess.GuessError, match="SIGNOFF_CORNER"):
        guess.from_environment()
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert guess.from_environment().startswith(".nodeset")


def test_only_the_block_gets_a_guess(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert guess.for_netlist(".subckt loop a b\n.ends\n") is None
    assert guess.for_netlist("* cells\n.subckt muldiv VDD VSS IX IY IU IZ\n.ends\n").startswith(".nodeset")


def test_block_without_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(guess.GuessError):
        guess.for_netlist(".SUBCKT muldiv VDD VSS IX IY IU IZ\n.ends\n")
