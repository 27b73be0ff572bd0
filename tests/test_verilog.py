import itertools
import re
import subprocess

import pytest

from conftest import ROOT

MODELS = sorted((ROOT / "verilog").glob("*_dcvs_*.v"))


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


@pytest.mark.parametrize("model", MODELS, ids=[model.stem for model in MODELS])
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


@pytest.mark.parametrize("model", MODELS, ids=[model.stem for model in MODELS])
def test_legal_inputs_give_complementary_rails(tmp_path, model):
    inputs, _ = ports(model.read_text())
    pairs = [name for name in inputs if not name.endswith("_N")]
    vectors = []
    for levels in itertools.product("01", repeat=len(pairs)):
        vector = {}
        for name, level in zip(pairs, levels):
            vector[name], vector[f"{name}_N"] = level, "1" if level == "0" else "0"
        vectors.append(vector)
    results, _, outputs = simulate(tmp_path, model, vectors)
    assert len(results) == len(vectors)
    for values in results:
        assert sorted(values) == ["0", "1"]
