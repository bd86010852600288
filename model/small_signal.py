"""Small-signal equations of the Verilog-A model, in the fit bench's configurations.

Each function takes s = j 2 pi f, a dict of the model's parameters (names as in
ilmota.va without the range suffix) and the admittance that the network puts on
each output. They follow the model's node equations term by term.
"""

import numpy as np

TWO_PI = 2 * np.pi
# the model's leak on nodes that only capacitors reach (rfloat in ilmota.va)
FLOAT = 1e12


def miller(s, p):
    """Admittance of Cc in series with Rz."""
    return s * p["cc"] / (1 + s * p["rz"] * p["cc"])


def sense_branch(s, p):
    """Admittance from one output to the sense node: the bypass capacitor, and in CT mode
    the sense resistor behind its mode switch (cut in SC mode)."""
    bypass = s * p["csense"]
    if p.get("sc"):
        return bypass
    return bypass + 1 / (p["rsense"] + p["rswitch"])


def sc_branch(s, p):
    """One SC sense capacitor, in the amplify phase (the refresh capacitors off the outputs).

    In CT mode the control node is held, so the capacitor loads the output alone.
    """
    return s * p["csc"]


def sense_node(s, p, branch):
    """Admittance at the held sense node: both branches, the node's own capacitance and
    in SC mode its pull to vss."""
    pull = 1 / p["rpull"] if p.get("sc") else 0.0
    return 2 * branch + s * p["csense_node"] + pull


def output_gm(s, p):
    return p["gm2"] / (1 + s / (TWO_PI * p["gate_pole"]))


def second_stage(s, p, load):
    """vod / vo1 with the loop broken at the gates (the sense node is a DM ground)."""
    ycc = miller(s, p)
    own = p["g2"] + s * p["c2"] + sense_branch(s, p) + sc_branch(s, p)
    return (ycc - output_gm(s, p)) / (own + load + ycc)


def first_stage(s, p, load):
    """vo1 / vid with the loop broken at the gates."""
    ycc = miller(s, p)
    pair = p["gm1"] / (1 + s / (TWO_PI * p["fold_pole"]))
    return -pair / (p["g1"] + s * p["c1"] + ycc * (1 - second_stage(s, p, load)))


def open_loop(s, p, load):
    """vod / vid with the loop broken at the gates."""
    return first_stage(s, p, load) * second_stage(s, p, load)


def _cm_nodes(s, p, load, injected, tail_drive, broken):
    """Solve o1 CM, output CM, the sense node and the control node.

    The CM loop is broken by a source of `injected` volts, or closed when broken
    is False: in CT mode between the sense node and the error amplifiers' gates
    (gates = sense + injected), in SC mode between the outputs and the SC sense
    capacitors. tail_drive is the pair tail's CM current per side.
    """
    s = np.asarray(s, dtype=complex)
    ycc = miller(s, p)
    ysense = sense_branch(s, p)
    ysc = sc_branch(s, p)
    correction = p["cm_gm"] / (1 + s / (TWO_PI * p["cm_pole"]))
    gm = output_gm(s, p)
    zero = np.zeros_like(s)
    sc = bool(p.get("sc"))
    shift = injected if broken else 0.0

    # unknowns: o1 CM, output CM, sense node, control node
    matrix = np.zeros(s.shape + (4, 4), dtype=complex)
    rhs = np.zeros(s.shape + (4,), dtype=complex)

    # o1 CM node: the correction flows in, driven by the gates (CT) or the control node (SC)
    matrix[..., 0, 0] = p["cm_g1"] + s * p["c1"] + ycc
    matrix[..., 0, 1] = -ycc
    matrix[..., 0, 3 if sc else 2] = -correction
    rhs[..., 0] = (0.0 if sc else correction * shift) - tail_drive

    # output CM node; in CT mode the SC capacitors end on the held control node
    matrix[..., 1, 0] = gm - ycc
    matrix[..., 1, 1] = p["g2"] + s * p["c2"] + load + ysense + ysc + ycc
    matrix[..., 1, 2] = -ysense
    matrix[..., 1, 3] = -ysc if sc else zero
    rhs[..., 1] = -ysc * shift if sc else zero

    # Sense node: both branches in, its own load and the gates' load out. In CT mode
    # the gates sit beyond the break; in SC mode they sit on the node, which is pulled.
    gate_load = s * p["cgate"]
    matrix[..., 2, 1] = 2 * ysense
    matrix[..., 2, 2] = -2 * ysense - s * p["csense_node"] - gate_load
    if sc:
        matrix[..., 2, 2] -= 1 / p["rpull"]
    else:
        rhs[..., 2] = gate_load * shift

    # control node: both sense capacitors in, through the break, and its own load out
    if sc:
        matrix[..., 3, 1] = 2 * ysc
        matrix[..., 3, 3] = -2 * ysc - s * p["ccontrol"] - 1 / FLOAT
        rhs[..., 3] = -2 * ysc * shift
    else:
        matrix[..., 3, 3] = 1.0

    solution = np.linalg.solve(matrix, rhs[..., None])[..., 0]
    return solution[..., 0], solution[..., 1], solution[..., 2], solution[..., 3]


def cm_loop_gain(s, p, load):
    """CM loop gain with the loop broken by a unit source, as in the fit bench.

    CT mode: -v(sense) / v(gates). SC mode: -v(output CM) / v(sense capacitors' pins).
    """
    _, output, sense, _ = _cm_nodes(s, p, load, 1.0, 0.0, broken=True)
    driving = output if p.get("sc") else sense
    return -driving / (driving + 1)


def input_cm(s, p, load):
    """Output CM per volt of input CM, CM loop closed."""
    s = np.asarray(s, dtype=complex)
    tail = p["tail_g"] + s * p["tail_c"]
    tail_drive = tail * p["tail_follow"] / (p["tail_follow"] + tail) / 2
    _, output, _, _ = _cm_nodes(s, p, load, 0.0, tail_drive, broken=False)
    return output
