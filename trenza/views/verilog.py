from pathlib import Path

from liberty.parser import parse_liberty

from trenza import equations
from trenza.functions import VERILOG, cell_function

# Verilog takes the middle entry of each delay table, slew index 3 and load index 3.
SPECIFY_ENTRY = (3, 3)
NAMES = {"dcvs_oa22": "Dual-rail OA22", "dcvs_ao221": "Dual-rail AO221", "dcvs_xnor2": "Dual-rail XNOR2",
         "dcvs_nor2": "Dual-rail NOR2", "inv": "Inverter", "buf": "Buffer", "tie": "Tie cell"}


class VerilogError(ValueError):
    pass


def read_library(path):
    path = Path(path)
    try:
        return parse_liberty(path.read_text())
    except OSError as error:
        raise VerilogError(f"{path}: cannot read ({error.strerror})") from None
    except Exception as error:
        raise VerilogError(f"{path}: not Liberty ({str(error).splitlines()[0][:160]})") from None


def table_value(timing, kind, index):
    """The entry of a delay table at (slew index, load index); a missing table fails."""
    groups = timing.get_groups(kind)
    if len(groups) != 1:
        raise VerilogError(f"a timing group of {timing['related_pin']} has {len(groups)} {kind} tables")
    rows = [[float(value) for value in str(line).strip('"').split(",")] for line in groups[0]["values"]]
    try:
        return rows[index[0]][index[1]]
    except IndexError:
        raise VerilogError(f"the {kind} table of {timing['related_pin']} has no entry {index}") from None


def path_delays(library, cell, index):
    """{(input, output): (rise ns, fall ns)} of one cell at one table entry."""
    groups = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if len(groups) != 1:
        raise VerilogError(f"the Liberty holds {len(groups)} cells named {cell}")
    delays = {}
    for pin in groups[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            output = str(pin.args[0]).strip('"')
            delays[related, output] = (table_value(timing, "cell_rise", index), table_value(timing, "cell_fall", index))
    return delays


def module(cell, delays, source, drive):
    """A functional model with a specify block; both outputs go to x while a rail pair is equal."""
    function = cell_function(cell)
    kind = NAMES.get(function.family, function.family)
    lines = [f"// {kind} of the {cell.split('_')[0]} library, drive {drive}, written by trenza views --verilog "
             f"with the delays of {source}.",
             "`timescale 1ns / 1ps", "", f"module {cell} ("]
    ports = [f"    input  {pin}" for pin in function.pins] + [f"    output {pin}" for pin in function.outputs]
    lines += [",\n".join(ports), "`ifdef USE_POWER_PINS", "    ,", "    inout  VPWR,", "    inout  VGND,",
              "    inout  VPB,", "    inout  VNB", "`endif", ");", ""]
    value = function.text(VERILOG)
    if function.constant:
        lines += [f"    assign {name} = 1'b{level};" for name, level in function.outputs_of({}).items()]
    elif function.dual:
        legal = " & ".join(f"({name} ^ {name}_N)" for name in function.inputs)
        true, complement = function.outputs
        lines += [f"    wire legal = {legal};", f"    wire function_value = {value};", "",
                  f"    assign {true:<3} = legal ?  function_value : 1'bx;",
                  f"    assign {complement:<3} = legal ? ~function_value : 1'bx;"]
    else:
        lines += [f"    assign {function.outputs[0]} = {value};"]

    if function.pins:
        lines += ["", "    specify"]
        for pin in function.pins:
            for output in function.outputs:
                if (pin, output) not in delays:
                    raise VerilogError(f"{cell}: {source} has no arc from {pin} to {output}")
                rise, fall = delays[pin, output]
                lines.append(f"        ({pin} => {output}) = ({rise:.3f}, {fall:.3f});")
        lines.append("    endspecify")
    lines += ["", "endmodule", ""]
    return "\n".join(lines)


def bare_module(cell, kind):
    """A cell with no logic, such as the tap or the filler: its supplies alone."""
    return "\n".join([f"// {kind} of the {cell.split('_')[0]} library, no logic, written by trenza views --verilog.",
                      "`timescale 1ns / 1ps", "", f"module {cell} (", "`ifdef USE_POWER_PINS", "    inout  VPWR,",
                      "    inout  VGND,", "    inout  VPB,", "    inout  VNB", "`endif", ");", "endmodule", ""])


# COMPRESSOR MACROS
MACRO_FORMS = {"optimized": ("Optimized Momeni 4:2 compressor, eqs. (7) and (8)", equations.carry_eq7, equations.sum_eq8),
               "original": ("Momeni 4:2 compressor, forms (4) and (5)", equations.carry_form4, equations.sum_form5)}


def macro_module(name, form, source):
    """A functional model of a compressor macro; every output goes to x while an input pair is equal."""
    kind, carry, total = MACRO_FORMS[form]
    inputs = ("X1", "X2", "X3", "X4")
    lines = [f"// {kind}, a macro of the trz16 library, written by python -m trenza.block from {source}.",
             "`timescale 1ns / 1ps", "", f"module {name} ("]
    ports = [f"    input  {pin}" for base in inputs for pin in (base, f"{base}_N")]
    ports += [f"    output {pin}" for pin in ("Carry", "Carry_N", "Sum", "Sum_N")]
    lines += [",\n".join(ports), "`ifdef USE_POWER_PINS", "    ,", "    inout  VPWR,", "    inout  VGND", "`endif", ");", ""]
    legal = " & ".join(f"({pin} ^ {pin}_N)" for pin in inputs)
    lines += [f"    wire legal = {legal};", f"    wire carry_value = {carry(*inputs, VERILOG)};",
              f"    wire sum_value = {total(*inputs, VERILOG)};", "",
              "    assign Carry   = legal ?  carry_value : 1'bx;", "    assign Carry_N = legal ? ~carry_value : 1'bx;",
              "    assign Sum     = legal ?  sum_value : 1'bx;", "    assign Sum_N   = legal ? ~sum_value : 1'bx;", "",
              "endmodule", ""]
    return "\n".join(lines)
