import sys
import textwrap
from pathlib import Path

HEADER = "// written by block/netlist.py; change the generator, not this file\n"
CHAIN = 64
FAN_OUT = 16
TIED = 2
ADDER = 4


def declaration(keyword, names):
    return textwrap.wrap(f"{keyword} {', '.join(names)};", 96, initial_indent="  ",
                         subsequent_indent="    ", break_on_hyphens=False)


def netlist():
    chain = ["a"] + [f"n{index}" for index in range(1, CHAIN)] + ["chain"]
    tap = chain[CHAIN // 2]
    fan = [f"fan{index}" for index in range(FAN_OUT)]
    high = [f"hi{index}" for index in range(TIED)]
    low = [f"lo{index}" for index in range(TIED)]
    x = [f"x{index}" for index in range(ADDER)]
    y = [f"y{index}" for index in range(ADDER)]
    total = [f"sum{index}" for index in range(ADDER)]
    carry = ["cin"] + [f"c{index}" for index in range(1, ADDER)] + ["cout"]
    parity = [f"parity{index}" for index in range(ADDER - 2)] + ["parity"]
    held = [f"q{index}" for index in range(ADDER)]
    inputs = ["a"] + x + y + ["cin", "clk"]
    outputs = ["chain"] + fan + high + low + total + ["cout", "parity"] + held

    lines = [HEADER,
             *textwrap.wrap(f"module rdx12t_block ({', '.join(inputs + outputs)});", 96,
                            subsequent_indent="    ", break_on_hyphens=False),
             *declaration("input", inputs),
             *declaration("output", outputs),
             *declaration("wire", chain[1:-1] + carry[1:-1] + parity[:-1]),
             "  wire hi, lo;",
             "",
             f"  // chain of {CHAIN} inverters"]
    for index in range(CHAIN):
        lines.append(f"  rdx12t_inv_1 u_chain_{index} (.A({chain[index]}), .Y({chain[index + 1]}));")

    lines += ["", f"  // fan-out of {FAN_OUT} from the middle of the chain"]
    for index, name in enumerate(fan):
        lines.append(f"  rdx12t_inv_1 u_fan_{index} (.A({tap}), .Y({name}));")

    lines += ["", "  // tie cells drive inverter inputs",
              "  rdx12t_tiehi u_tiehi (.L_HI(hi));",
              "  rdx12t_tielo u_tielo (.L_LO(lo));"]
    for index, name in enumerate(high):
        lines.append(f"  rdx12t_inv_1 u_hi_{index} (.A(hi), .Y({name}));")
    for index, name in enumerate(low):
        lines.append(f"  rdx12t_inv_1 u_lo_{index} (.A(lo), .Y({name}));")

    lines += ["", f"  // {ADDER}-bit ripple-carry adder and the parity of its sum"]
    for index in range(ADDER):
        lines.append(f"  rdx12t_fa_1 u_add_{index} (.A({x[index]}), .B({y[index]}), .CI({carry[index]}), "
                     f".CO({carry[index + 1]}), .S({total[index]}));")
    previous = total[0]
    for index, name in enumerate(parity):
        lines.append(f"  rdx12t_xor2_1 u_parity_{index} (.A({previous}), .B({total[index + 1]}), .Y({name}));")
        previous = name

    lines += ["", "  // the sum taken at both edges of the clock port"]
    for index, name in enumerate(held):
        lines.append(f"  rdx12t_detff6_1 u_reg_{index} (.CLK(clk), .D({total[index]}), .Q({name}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "block/rdx12t_block.v")
    out.write_text(netlist())
    print(out)
