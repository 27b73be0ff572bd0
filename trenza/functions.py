import itertools
import re
from dataclasses import dataclass

from trenza import equations

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

# Operators that write a form as Liberty and as Verilog text.
LIBERTY = (lambda a, b: f"({a} | {b})", lambda a, b: f"({a} & {b})", lambda a: f"!{a}")
VERILOG = (lambda a, b: f"({a} | {b})", lambda a, b: f"({a} & {b})", lambda a: f"~{a}")


class FunctionError(ValueError):
    pass


@dataclass(frozen=True)
class CellFunction:
    """The logic of a library cell: true inputs, outputs (a DCVSL cell's second output is the complement of the first)
    and the form of its true output."""
    family: str
    inputs: tuple
    outputs: tuple
    form: object

    @property
    def dual(self):
        return self.family.startswith("dcvs_")

    @property
    def constant(self):
        """A tie cell: no inputs, and outputs held at 1 and 0."""
        return not self.inputs

    @property
    def pins(self):
        """Input pins in the order of the schematics: each true input, then its _N rail."""
        if not self.dual:
            return self.inputs
        return tuple(pin for name in self.inputs for pin in (name, f"{name}_N"))

    def value(self, levels):
        """The true output for {true input: 0 or 1}."""
        return self.form(*(levels[name] for name in self.inputs), equations.BITS)

    def outputs_of(self, levels):
        first = self.value(levels)
        if self.dual or self.constant:
            return dict(zip(self.outputs, (first, 1 - first)))
        return {self.outputs[0]: first}

    def states(self):
        """Every legal input state as {true input: level}, counting up with the first input as the high bit."""
        return [dict(zip(self.inputs, levels)) for levels in itertools.product((0, 1), repeat=len(self.inputs))]

    def rails(self, levels):
        """Every input pin's level for a state of the true inputs."""
        found = {}
        for name in self.inputs:
            found[name] = levels[name]
            if self.dual:
                found[f"{name}_N"] = 1 - levels[name]
        return found

    def text(self, operators):
        return self.form(*self.inputs, operators)

    def liberty(self, output):
        if self.constant:
            return "1" if output == self.outputs[0] else "0"
        true = self.text(LIBERTY)
        if output == self.outputs[0]:
            return true
        # OpenSTA refuses two negations in a row, which nor2's complement would give.
        return f"!({true})" if true.startswith("!") else f"!{true}"


FAMILIES = {
    "dcvs_oa22": (("A1", "A2", "B1", "B2"), ("X", "X_N"), equations.oa22),
    "dcvs_ao221": (("A1", "A2", "B1", "B2", "C1"), ("X", "X_N"), equations.ao221),
    "dcvs_xnor2": (("A", "B"), ("Y", "Y_N"), equations.xnor2),
    "dcvs_nor2": (("A", "B"), ("Y", "Y_N"), equations.nor2),
    "inv": (("A",), ("Y",), lambda a, ops: ops[2](a)),
    "buf": (("A",), ("X",), lambda a, ops: a),
    "tie": ((), ("HI", "LO"), lambda ops: 1),
}


def cell_function(cell):
    found = re.fullmatch(r"trz(?:16)?_(\w+?)_\d+", cell)
    if not found or found[1] not in FAMILIES:
        raise FunctionError(f"{cell}: no logic function is known for this cell")
    inputs, outputs, form = FAMILIES[found[1]]
    return CellFunction(found[1], inputs, outputs, form)
