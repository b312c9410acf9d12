from dataclasses import dataclass


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Junction:
    name: str
    collector: str
    base: str
    emitter: str
    units: int
    route: str


@dataclass(frozen=True)
class Loop:
    name: str
    clockwise: tuple[str, ...]
    counter_clockwise: tuple[str, ...]


@dataclass(frozen=True)
class SupplyPlan:
    supply: str
    ground: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]


@dataclass(frozen=True)
class Design:
    name: str
    nets: tuple[str, ...]
    junctions: tuple[Junction, ...]
    loops: tuple[Loop, ...]
    supply: SupplyPlan

    def junction(self, name):
        for junction in self.junctions:
            if junction.name == name:
                return junction
        raise LoopError(f"{self.name}: no junction {name!r}")

    def validate(self):
        nets = set(self.nets)
        _no_repeats(self.nets, f"{self.name}: net")

        # junctions
        _no_repeats([junction.name for junction in self.junctions], f"{self.name}: junction")
        for junction in self.junctions:
            where = f"{self.name}: junction {junction.name}"
            units = junction.units
            if isinstance(units, bool) or not isinstance(units, int):
                raise LoopError(f"{where}: unit count {units!r} is not an integer")
            if units < 1:
                raise LoopError(f"{where}: unit count {units} is not positive")
            for terminal in ("collector", "base", "emitter"):
                net = getattr(junction, terminal)
                if net not in nets:
                    raise LoopError(f"{where}: {terminal} net {net!r} is not a net of the design")

        # loops
        if not self.loops:
            raise LoopError(f"{self.name}: design has no loops")
        _no_repeats([loop.name for loop in self.loops], f"{self.name}: loop")
        known = {junction.name for junction in self.junctions}
        for loop in self.loops:
            where = f"{self.name}: loop {loop.name}"
            members = tuple(loop.clockwise) + tuple(loop.counter_clockwise)
            if not members:
                raise LoopError(f"{where} is empty")
            if len(members) % 2:
                raise LoopError(f"{where} is odd, with {len(members)} junctions")
            if len(loop.clockwise) != len(loop.counter_clockwise):
                raise LoopError(
                    f"{where} has {len(loop.clockwise)} clockwise and "
                    f"{len(loop.counter_clockwise)} counter-clockwise junctions")
            for name in members:
                if name not in known:
                    raise LoopError(f"{where} names unknown junction {name!r}")
            _no_repeats(members, f"{where}: junction")

        # supply plan
        plan = self.supply
        pins = (plan.supply, plan.ground) + tuple(plan.inputs) + tuple(plan.outputs)
        for pin in pins:
            if pin not in nets:
                raise LoopError(f"{self.name}: supply plan names unknown net {pin!r}")
        _no_repeats(pins, f"{self.name}: supply plan pin")
        return self


def _no_repeats(names, what):
    seen = set()
    for name in names:
        if name in seen:
            raise LoopError(f"{what} {name!r} is given twice")
        seen.add(name)


def _record(data, where, fields):
    if not isinstance(data, dict):
        raise LoopError(f"{where}: expected a dict, got {type(data).__name__}")
    missing = [key for key in fields if key not in data]
    if missing:
        raise LoopError(f"{where}: missing {', '.join(missing)}")
    unknown = [str(key) for key in data if key not in fields]
    if unknown:
        raise LoopError(f"{where}: unknown {', '.join(unknown)}")
    for key, kind in fields.items():
        value = data[key]
        if kind is str and not isinstance(value, str):
            raise LoopError(f"{where}: {key} must be a string, got {value!r}")
        if kind is tuple:
            if not isinstance(value, (list, tuple)) or not all(isinstance(item, str) for item in value):
                raise LoopError(f"{where}: {key} must be a list of strings, got {value!r}")
    return data


def _list(data, where):
    if not isinstance(data, (list, tuple)):
        raise LoopError(f"{where}: expected a list, got {type(data).__name__}")
    return data


def from_dict(data):
    top = _record(data, "design", {
        "name": str, "nets": tuple, "junctions": list, "loops": list, "supply": dict})
    name = top["name"]

    junctions = []
    for entry in _list(top["junctions"], f"{name}: junctions"):
        # units go through as given, so validate() reports a bad count by junction
        fields = _record(entry, f"{name}: junction", {
            "name": str, "collector": str, "base": str, "emitter": str,
            "units": object, "route": str})
        junctions.append(Junction(**fields))

    loops = []
    for entry in _list(top["loops"], f"{name}: loops"):
        fields = _record(entry, f"{name}: loop", {
            "name": str, "clockwise": tuple, "counter_clockwise": tuple})
        loops.append(Loop(fields["name"], tuple(fields["clockwise"]),
                          tuple(fields["counter_clockwise"])))

    fields = _record(top["supply"], f"{name}: supply", {
        "supply": str, "ground": str, "inputs": tuple, "outputs": tuple})
    supply = SupplyPlan(fields["supply"], fields["ground"], tuple(fields["inputs"]),
                        tuple(fields["outputs"]))

    design = Design(name, tuple(top["nets"]), tuple(junctions), tuple(loops), supply)
    return design.validate()
