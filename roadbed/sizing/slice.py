# ============================================================================
# slice.py    Operating-point deck of the transconductor slice
# ============================================================================

import math

from . import dac, spice

CM = 2e-12
F_IF = 2e6
CODES = (0, 63)
CMFB_GAIN = 1000
REPLICA_STEP = 0.05            # share of the replica current added and taken away


def gmc():
    """Cross-coupling transconductance of the complex biquad, Cm times the IF in rad/s."""
    return CM * 2 * math.pi * F_IF


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def supply_branch(name):
    """A 0 V source that feeds one branch from vdd, so its current is read alone."""
    return f"vb{name} vdd vdd_{name} 0"


def dac_and_base(sizes, code, base_units):
    """DAC bias and units at one code into its diode, and the base branch, each fed from its own supply node."""
    d = dac.device
    lines = dac.bias(sizes["dac"], supply="vdd_ref")
    for k in range(63):
        on, off = ("0", "vdd") if k < code else ("vdd", "0")
        lines += dac.unit(f"u{k}", "iout", sizes["dac"], on=on, off=off, supply="vdd_dac")
    lines += d("dd", "iout", "iout", "0", "0", "nfet_01v8", sizes["dac_diode"])
    for k in range(base_units):
        lines += dac.unit(f"bb{k}", "vbase", sizes["dac"], supply="vdd_base")
    lines += d("bd", "vbase", "vbase", "0", "0", "nfet_01v8", sizes["base_diode"])
    return lines


def netlist(sizes, code):
    """Bias, DAC, mirror, pair, loads and vcm replica at one code."""
    d = dac.device
    lines = [supply_branch(name) for name in ("ref", "dac", "base", "load", "replica")]
    lines += dac_and_base(sizes, code, sizes["base_units"])

    # tails, pair and loads
    for side in ("a", "b"):
        lines += d(f"td{side}", "tail", "iout", "0", "0", "nfet_01v8", sizes["tail_dac"])
        lines += d(f"tb{side}", "tail", "vbase", "0", "0", "nfet_01v8", sizes["tail_base"])
    lines += d("ina", "outa", "ga", "tail", "0", "nfet_01v8_lvt", sizes["input"])
    lines += d("inb", "outb", "gb", "tail", "0", "nfet_01v8_lvt", sizes["input"])
    lines += d("lda", "outa", "vcmfb", "vdd_load", "vdd_load", "pfet_01v8_lvt", sizes["load"])
    lines += d("ldb", "outb", "vcmfb", "vdd_load", "vdd_load", "pfet_01v8_lvt", sizes["load"])

    # vcm replica: tail copies into a pfet mirror that feeds a diode input device on a self-cascode pair
    lines += d("rtd", "rp", "iout", "0", "0", "nfet_01v8", sizes["replica_tail_dac"])
    lines += d("rtb", "rp", "vbase", "0", "0", "nfet_01v8", sizes["replica_tail_base"])
    lines += d("rpd", "rp", "rp", "vdd_replica", "vdd_replica", "pfet_01v8_lvt", sizes["replica_mirror"])
    lines += d("rps", "vcm", "rp", "vdd_replica", "vdd_replica", "pfet_01v8_lvt", sizes["replica_mirror"])
    lines += d("rin", "vcm", "vcm", "rs", "0", "nfet_01v8_lvt", sizes["replica_input"])
    lines += d("rup", "rs", "vcm", "rm", "0", "nfet_01v8", sizes["replica_lower"])
    lines += d("rlo", "rm", "vcm", "0", "0", "nfet_01v8", sizes["replica_lower"])

    # bench: inputs at vcm with a differential ac volt, outputs shorted for ac, a replica current step
    lines += ["vina ga vcm dc 0 ac 0.5", "vinb gb vcm dc 0 ac -0.5",
              "vca outa ca 0", "cca ca 0 1", "vcb outb cb 0", "ccb cb 0 1", "ivcm vcm 0 dc 0"]

    # common-mode loop stand-in: the CMFB amplifier is sized with the slice schematic
    lines.append(f"ecmfb vcmfb 0 vol='min(max(v(vdd) - 0.4 + {CMFB_GAIN} * (0.5 * (v(outa) + v(outb)) - v(vcm)), 0), v(vdd))'")
    return lines


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

FIGURES = ("vbp", "vcasc", "lsb", "iout", "tail", "vcm", "vcmfb", "outa", "outb", "gm", "id_input",
           "vdsat_tail_dac", "vdsat_tail_base", "vdsat_load", "vdsat_input", "replica_drop",
           "i_ref", "i_dac", "i_base", "i_load", "i_replica", "i_vdd")
AC_FIGURES = ("gm_ac",)
REPLICA_FIGURES = ("vcm_less", "vcm_more")


def deck(sizes, process, temp, vdd, code):
    """Operating point of the slice at one code, corner and supply."""
    n_in = sizes["input"][2]
    gm = " + ".join(f"{spice.vector('nfet_01v8_lvt', f'inaf{k}', 'gm')}" for k in range(n_in))
    ids = " + ".join(f"{spice.vector('nfet_01v8_lvt', f'inaf{k}', 'id')}" for k in range(n_in))
    lines = [
        "* transconductor slice operating point",
        spice.library(process),
        f".temp {temp}",
        f"vdd vdd 0 {vdd:g}",
        *netlist(sizes, code),
        ".control",
        "op",
        f"let gm = {gm}",
        f"let id_input = abs({ids})",
        "let lsb = abs(i(vbdac)) / 63",
        f"let vdsat_tail_dac = abs({spice.vector('nfet_01v8', 'tdaf0', 'vdsat')})",
        f"let vdsat_tail_base = abs({spice.vector('nfet_01v8', 'tbaf0', 'vdsat')})",
        f"let vdsat_load = abs({spice.vector('pfet_01v8_lvt', 'ldaf0', 'vdsat')})",
        f"let vdsat_input = abs({spice.vector('nfet_01v8_lvt', 'inaf0', 'vdsat')})",
        "let replica_drop = v(rs)",
        "let step = abs(i(vbreplica)) / 2 * " + f"{REPLICA_STEP:g}",
        "set less = $&step",
        "let step = -step",
        "set more = $&step",
        "echo RESULT $&v(vbp) $&v(vcasc) $&lsb $&v(iout) $&v(tail) $&v(vcm) $&v(vcmfb) $&v(outa) $&v(outb) "
        "$&gm $&id_input $&vdsat_tail_dac $&vdsat_tail_base $&vdsat_load $&vdsat_input $&replica_drop "
        "$&i(vbref) $&i(vbdac) $&i(vbbase) $&i(vbload) $&i(vbreplica) $&i(vdd)",
        f"ac lin 1 {F_IF:g} {F_IF:g}",
        "let gm_ac = mag(i(vca))",
        "echo GMAC $&gm_ac",
        "alter ivcm dc = $less",
        "op",
        "set vcm_less = $&v(vcm)",
        "alter ivcm dc = $more",
        "op",
        "echo REPLICA $vcm_less $&v(vcm)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
