import copy
import dataclasses
import json
import math

import pytest

from designs import muldiv
from turlix.loops import Design, LoopError, from_dict


def muldiv_dict():
    return json.loads(json.dumps(dataclasses.asdict(muldiv.design(16))))


def two_loop_dict():
    nets = ["VDD", "VSS", "IX", "IY", "IZ", "A", "B", "C", "D", "E",
            "C1", "C2", "C3", "C4", "C5", "C6", "C7"]
    terminals = {
        "Q1": ("C1", "A", "VSS"), "Q2": ("C2", "B", "A"), "Q3": ("C3", "B", "C"),
        "Q4": ("C4", "C", "VSS"), "Q5": ("C5", "D", "C"), "Q6": ("C6", "D", "E"),
        "Q7": ("C7", "E", "VSS"),
    }
    junctions = [
        {"name": name, "collector": c, "base": b, "emitter": e, "units": 4,
         "route": "ideal source"}
        for name, (c, b, e) in terminals.items()
    ]
    return {
        "name": "pair",
        "nets": nets,
        "junctions": junctions,
        "loops": [
            {"name": "first", "clockwise": ["Q1", "Q2"], "counter_clockwise": ["Q3", "Q4"]},
            {"name": "second", "clockwise": ["Q4", "Q5"], "counter_clockwise": ["Q6", "Q7"]},
        ],
        "supply": {"supply": "VDD", "ground": "VSS", "inputs": ["IX", "IY"], "outputs": ["IZ"]},
    }


def units_of(design, names):
    return math.prod(design.junction(name).units for name in names)


# muldiv

def test_muldiv_validates():
    design = muldiv.design(16)
    assert isinstance(design, Design)
    assert design.validate() is design
    assert [j.name for j in design.junctions] == ["Q1", "Q2", "Q3", "Q4"]


def test_muldiv_terminals():
    design = muldiv.design(16)
    wiring = {j.name: (j.base, j.emitter) for j in design.junctions}
    assert wiring == {"Q1": ("A", "VSS"), "Q2": ("B", "A"), "Q3": ("B", "C"), "Q4": ("C", "VSS")}
    collectors = [j.collector for j in design.junctions]
    assert len(set(collectors)) == 4
    assert not set(collectors) & {"VDD", "VSS", "A", "B", "C"}
    assert all(j.route for j in design.junctions)


def test_muldiv_loop_and_supply():
    design = muldiv.design(16)
    (loop,) = design.loops
    assert loop.clockwise == ("Q1", "Q2")
    assert loop.counter_clockwise == ("Q3", "Q4")
    plan = design.supply
    assert (plan.supply, plan.ground) == ("VDD", "VSS")
    assert plan.inputs == ("IX", "IY", "IU")
    assert plan.outputs == ("IZ",)


@pytest.mark.parametrize("units", [1, 16, 900])
def test_muldiv_lambda_balanced(units):
    design = muldiv.design(units)
    assert all(j.units == units for j in design.junctions)
    for loop in design.loops:
        assert units_of(design, loop.clockwise) == units_of(design, loop.counter_clockwise)


def test_muldiv_round_trip():
    assert from_dict(muldiv_dict()) == muldiv.design(16)


def test_muldiv_rejects_zero_units():
    with pytest.raises(LoopError, match="Q1"):
        muldiv.design(0)


def test_junction_lookup():
    design = muldiv.design(16)
    assert design.junction("Q3").emitter == "C"
    with pytest.raises(LoopError, match="Q9"):
        design.junction("Q9")


# loops

def test_two_loops_sharing_a_junction():
    design = from_dict(two_loop_dict())
    assert len(design.loops) == 2
    shared = set(design.loops[0].clockwise + design.loops[0].counter_clockwise)
    shared &= set(design.loops[1].clockwise + design.loops[1].counter_clockwise)
    assert shared == {"Q4"}


def loop_with(clockwise, counter_clockwise):
    data = muldiv_dict()
    data["loops"][0]["clockwise"] = list(clockwise)
    data["loops"][0]["counter_clockwise"] = list(counter_clockwise)
    return data


@pytest.mark.parametrize("clockwise, counter_clockwise, message", [
    ((), (), "muldiv is empty"),
    (("Q1", "Q2"), ("Q3",), "muldiv is odd, with 3 junctions"),
    (("Q1",), (), "muldiv is odd, with 1 junctions"),
    (("Q1", "Q2", "Q3"), ("Q4",), "3 clockwise and 1 counter-clockwise"),
    ((), ("Q3", "Q4"), "0 clockwise and 2 counter-clockwise"),
    (("Q1", "Q5"), ("Q3", "Q4"), "unknown junction 'Q5'"),
    (("Q1", "Q1"), ("Q3", "Q4"), "junction 'Q1' is given twice"),
    (("Q1", "Q2"), ("Q1", "Q4"), "junction 'Q1' is given twice"),
])
def test_bad_loop(clockwise, counter_clockwise, message):
    with pytest.raises(LoopError, match=message):
        from_dict(loop_with(clockwise, counter_clockwise))


@pytest.mark.parametrize("clockwise, counter_clockwise", [
    (("Q1",), ("Q4",)),
    (("Q1", "Q2"), ("Q3", "Q4")),
])
def test_even_balanced_loop_passes(clockwise, counter_clockwise):
    from_dict(loop_with(clockwise, counter_clockwise))


def test_no_loops():
    data = muldiv_dict()
    data["loops"] = []
    with pytest.raises(LoopError, match="no loops"):
        from_dict(data)


# nets

@pytest.mark.parametrize("terminal", ["collector", "base", "emitter"])
def test_junction_unknown_net(terminal):
    data = muldiv_dict()
    data["junctions"][2][terminal] = "NOWHERE"
    with pytest.raises(LoopError, match=f"junction Q3: {terminal} net 'NOWHERE'"):
        from_dict(data)


@pytest.mark.parametrize("key, value", [
    ("supply", "VCC"), ("ground", "GND"), ("inputs", ["IX", "IW"]), ("outputs", ["IO"]),
])
def test_supply_plan_unknown_net(key, value):
    data = muldiv_dict()
    data["supply"][key] = value
    with pytest.raises(LoopError, match="supply plan names unknown net"):
        from_dict(data)


def test_supply_plan_repeated_pin():
    data = muldiv_dict()
    data["supply"]["inputs"] = ["IX", "IY", "IX"]
    with pytest.raises(LoopError, match="pin 'IX' is given twice"):
        from_dict(data)


def test_duplicate_net():
    data = muldiv_dict()
    data["nets"].append("A")
    with pytest.raises(LoopError, match="net 'A' is given twice"):
        from_dict(data)


# unit counts

@pytest.mark.parametrize("units", [1, 2, 16, 900])
def test_units_accepted(units):
    data = muldiv_dict()
    data["junctions"][1]["units"] = units
    assert from_dict(data).junction("Q2").units == units


@pytest.mark.parametrize("units, message", [
    (0, "not positive"),
    (-16, "not positive"),
    (True, "not an integer"),
    (16.0, "not an integer"),
    (1.5, "not an integer"),
    ("16", "not an integer"),
    (None, "not an integer"),
])
def test_units_rejected(units, message):
    data = muldiv_dict()
    data["junctions"][1]["units"] = units
    with pytest.raises(LoopError, match=f"junction Q2: unit count .* {message}"):
        from_dict(data)


def test_units_checked_by_validate():
    design = muldiv.design(16)
    bad = dataclasses.replace(design, junctions=(
        dataclasses.replace(design.junctions[0], units=False),) + design.junctions[1:])
    with pytest.raises(LoopError, match="Q1"):
        bad.validate()


# garbled descriptions

def garble(change):
    data = muldiv_dict()
    change(data)
    return data


@pytest.mark.parametrize("data, message", [
    (None, "expected a dict"),
    ([], "expected a dict"),
    ("muldiv", "expected a dict"),
    (garble(lambda d: d.pop("supply")), "missing supply"),
    (garble(lambda d: d.update(comment="x")), "unknown comment"),
    (garble(lambda d: d.update(name=7)), "name must be a string"),
    (garble(lambda d: d.update(nets="VDD VSS")), "nets must be a list of strings"),
    (garble(lambda d: d["nets"].append(3)), "nets must be a list of strings"),
    (garble(lambda d: d.update(junctions={"Q1": {}})), "junctions: expected a list"),
    (garble(lambda d: d.update(loops="muldiv")), "loops: expected a list"),
    (garble(lambda d: d["junctions"].append("Q5")), "junction: expected a dict"),
    (garble(lambda d: d["junctions"][0].pop("route")), "junction: missing route"),
    (garble(lambda d: d["junctions"][0].update(area=2)), "junction: unknown area"),
    (garble(lambda d: d["junctions"][0].update(base=["A"])), "base must be a string"),
    (garble(lambda d: d["junctions"].append(copy.deepcopy(d["junctions"][0]))),
     "junction 'Q1' is given twice"),
    (garble(lambda d: d["loops"][0].pop("clockwise")), "loop: missing clockwise"),
    (garble(lambda d: d["loops"][0].update(clockwise="Q1Q2")), "clockwise must be a list"),
    (garble(lambda d: d["loops"].append(d["loops"][0])), "loop 'muldiv' is given twice"),
    (garble(lambda d: d.update(supply=["VDD", "VSS"])), "supply: expected a dict"),
    (garble(lambda d: d["supply"].update(outputs="IZ")), "outputs must be a list"),
    (garble(lambda d: d["supply"].update(ground=None)), "ground must be a string"),
])
def test_garbled(data, message):
    with pytest.raises(LoopError, match=message):
        from_dict(data)
