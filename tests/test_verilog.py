import itertools
import re
import subprocess

import pytest

from conftest import ROOT
from trenza import equations

ALL_MODELS = sorted(model for model in (ROOT / "verilog").glob("*.v") if "_cmp42_" not in model.name)
BARE_MODELS = [model for model in ALL_MODELS if model.stem.split("_")[1] in ("tap", "fill")]
ALL_MODELS = [model for model in ALL_MODELS if model not in BARE_MODELS]
MODELS = [model for model in ALL_MODELS if "_dcvs_" in model.name]
MACRO_MODELS = sorted((ROOT / "verilog").glob("*_cmp42_*.v"))


def ports(text):
    inputs = re.findall(r"^\s*input\s+(\w+)", text, re.M)
    outputs = re.findall(r"^\s*output\s+(\w+)", text, re.M)
    return inputs, outputs


def simulate(tmp_path, model, vectors):
    text = model.read_text()
    module = re.search(r"^module\s+(\w+)", text, re.M).group(1)
    inputs, outputs = ports(text)
    lines = ["module bench;"]
    lines += [f"    reg {name};" for name in inputs]
    lines += [f"    wire {name};" for name in outputs]
    lines.append(f"    {module} dut ({', '.join(f'.{name}({name})' for name in inputs + outputs)});")
    lines.append("    initial begin")
    for vector in vectors:
        lines += [f"        {name} = 1'b{value};" for name, value in vector.items()]
        lines.append("        #1;")
        lines.append(f'        $display("{" ".join(["%b"] * len(outputs))}", {", ".join(outputs)});')
    lines += ["    end", "endmodule"]
    bench = tmp_path / "bench.v"
    bench.write_text("\n".join(lines) + "\n")
    binary = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(model), str(bench)], check=True)
    done = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    return [line.split() for line in done.stdout.splitlines() if line.strip()], inputs, outputs


@pytest.mark.parametrize("model", MODELS + MACRO_MODELS, ids=[model.stem for model in MODELS + MACRO_MODELS])
def test_equal_pair_gives_x(tmp_path, model):
    inputs, _ = ports(model.read_text())
    pairs = [name for name in inputs if not name.endswith("_N")]
    vectors = []
    for broken in pairs:
        for level in "01":
            vector = {}
            for name in pairs:
                vector[name], vector[f"{name}_N"] = ("1", "0")
            vector[broken] = vector[f"{broken}_N"] = level
            vectors.append(vector)
    results, _, outputs = simulate(tmp_path, model, vectors)
    assert len(results) == len(vectors)
    for vector, values in zip(vectors, results):
        assert values == ["x"] * len(outputs), vector


# FUNCTIONS
# Each model against its cell's function in equations.py, over every legal input. The oa22 of the compressor is
# Carry of eq. (7), so that one is taken from the compressor's own form.
FUNCTIONS = {
    "dcvs_oa22": (("A1", "A2", "B1", "B2"), ("X", "X_N"), equations.carry_eq7),
    "dcvs_ao221": (("A1", "A2", "B1", "B2", "C1"), ("X", "X_N"), equations.ao221),
    "dcvs_xnor2": (("A", "B"), ("Y", "Y_N"), equations.xnor2),
    "dcvs_nor2": (("A", "B"), ("Y", "Y_N"), equations.nor2),
    "inv": (("A",), ("Y",), lambda a, ops: ops[2](a)),
    "buf": (("A",), ("X",), lambda a, ops: a),
    "tie": ((), ("HI", "LO"), lambda ops: 1),
}


def function_of(model):
    found = re.fullmatch(r"trz(?:16)?_(\w+?)_\d+", model.stem)
    if not found or found[1] not in FUNCTIONS:
        pytest.fail(f"{model.name}: no function in equations.py to compare with")
    return FUNCTIONS[found[1]]


def test_models_found():
    assert {model.stem for model in ALL_MODELS} >= {"trz16_dcvs_ao221_2", "trz16_dcvs_oa22_2", "trz16_dcvs_xnor2_2",
                                                 "trz16_dcvs_nor2_2", "trz16_inv_4", "trz_dcvs_ao221_1",
                                                 "trz_dcvs_oa22_1", "trz_dcvs_xnor2_1", "trz_dcvs_nor2_1"}
    assert [model.stem for model in MACRO_MODELS] == ["trz16_cmp42_opt", "trz16_cmp42_orig"]
    assert [model.stem for model in BARE_MODELS] == ["trz16_fill_1", "trz16_tap_1"]


@pytest.mark.parametrize("model", BARE_MODELS, ids=[model.stem for model in BARE_MODELS])
def test_cell_without_logic_has_only_its_supplies(model):
    text = model.read_text()
    assert ports(text) == ([], [])
    assert re.findall(r"^\s*inout\s+(\w+)", text, re.M) == ["VPWR", "VGND", "VPB", "VNB"]


@pytest.mark.parametrize("model", ALL_MODELS, ids=[model.stem for model in ALL_MODELS])
def test_model_computes_its_function(tmp_path, model):
    names, outputs, function = function_of(model)
    inputs, declared = ports(model.read_text())
    dual = bool(outputs[1:])
    assert sorted(inputs) == sorted([*names, *(f"{name}_N" for name in names if dual)])
    assert sorted(declared) == sorted(outputs)

    vectors = []
    for levels in itertools.product((0, 1), repeat=len(names)):
        vector = {}
        for name, level in zip(names, levels):
            vector[name] = str(level)
            if dual:
                vector[f"{name}_N"] = str(1 - level)
        vectors.append(vector)
    results, _, order = simulate(tmp_path, model, vectors)
    assert len(results) == len(vectors)
    for vector, values in zip(vectors, results):
        expected = function(*(int(vector[name]) for name in names), equations.BITS)
        wanted = {outputs[0]: str(expected)}
        if dual:
            wanted[outputs[1]] = str(1 - expected)
        assert dict(zip(order, values)) == wanted, vector


# COMPRESSOR MACROS
MACRO_FORMS = {"trz16_cmp42_opt": (equations.carry_eq7, equations.sum_eq8),
               "trz16_cmp42_orig": (equations.carry_form4, equations.sum_form5)}


@pytest.mark.parametrize("model", MACRO_MODELS, ids=[model.stem for model in MACRO_MODELS])
def test_macro_model_computes_its_forms(tmp_path, model):
    carry, total = MACRO_FORMS[model.stem]
    vectors = []
    for levels in itertools.product((0, 1), repeat=4):
        vectors.append({pin: str(level if rail == "" else 1 - level)
                        for name, level in zip(("X1", "X2", "X3", "X4"), levels) for rail in ("", "_N")
                        for pin in [f"{name}{rail}"]})
    results, _, order = simulate(tmp_path, model, vectors)
    assert len(results) == 16
    for vector, values in zip(vectors, results):
        levels = [int(vector[name]) for name in ("X1", "X2", "X3", "X4")]
        c, t = carry(*levels, equations.BITS), total(*levels, equations.BITS)
        wanted = {"Carry": str(c), "Carry_N": str(1 - c), "Sum": str(t), "Sum_N": str(1 - t)}
        assert dict(zip(order, values)) == wanted, vector
