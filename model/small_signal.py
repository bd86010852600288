"""Small-signal equations of the Verilog-A model, in the fit bench's configurations.

Each function takes s = j 2 pi f, a dict of the model's parameters (names as in
ilmota.va without the range suffix) and the admittance that the network puts on
each output. They follow the model's node equations term by term.
"""

import numpy as np

TWO_PI = 2 * np.pi


def miller(s, p):
    """Admittance of Cc in series with Rz."""
    return s * p["cc"] / (1 + s * p["rz"] * p["cc"])


def sense_branch(s, p):
    """Admittance of one sense resistor with its bypass capacitor, behind the mode switch."""
    return 1 / (p["rswitch"] + 1 / (1 / p["rsense"] + s * p["csense"]))


def ct_branch(s, p):
    """What the CT sense network takes from one output: nothing in SC mode, where it is cut."""
    if p.get("sc"):
        return np.zeros_like(np.asarray(s, dtype=complex))
    return sense_branch(s, p)


def sc_branch(s, p):
    """One SC sense capacitor with the refresh's average conductance beside it.

    In CT mode the control node is held, so the capacitor loads the output alone.
    """
    return s * p["csc"] + (p.get("gref", 0.0) if p.get("sc") else 0.0)


def sense_node(s, p, branch):
    """Admittance at the held sense node: both branches and the node's own capacitance."""
    return 2 * branch + s * p["csense_node"]


def output_gm(s, p):
    return p["gm2"] / (1 + s / (TWO_PI * p["gate_pole"]))


def second_stage(s, p, load):
    """vod / vo1 with the loop broken at the gates (the sense node is a DM ground)."""
    ycc = miller(s, p)
    own = p["g2"] + s * p["c2"] + ct_branch(s, p) + sc_branch(s, p)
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
    """Solve o1 CM, output CM and the loop's sensing node (sense node in CT mode,
    control node in SC mode).

    The CM loop is broken by a source of `injected` volts, or closed when broken
    is False: in CT mode between the sense node and the error amplifiers' gates
    (gates = sense + injected), in SC mode between the outputs and the SC sense
    capacitors. tail_drive is the pair tail's CM current per side.
    """
    s = np.asarray(s, dtype=complex)
    ycc = miller(s, p)
    ysense = ct_branch(s, p)
    ysc = sc_branch(s, p)
    correction = p["cm_gm"] / (1 + s / (TWO_PI * p["cm_pole"]))
    gm = output_gm(s, p)
    zero = np.zeros_like(s)
    sc = bool(p.get("sc"))
    shift = injected if broken else 0.0

    # unknowns: o1 CM, output CM, sensing node
    matrix = np.empty(s.shape + (3, 3), dtype=complex)
    rhs = np.empty(s.shape + (3,), dtype=complex)

    # o1 CM node: the correction flows in, driven by the gates (CT) or the control node (SC)
    matrix[..., 0, 0] = p["cm_g1"] + s * p["c1"] + ycc
    matrix[..., 0, 1] = -ycc
    matrix[..., 0, 2] = -correction
    rhs[..., 0] = (0.0 if sc else correction * shift) - tail_drive

    # output CM node; in CT mode the SC capacitors end on the held control node
    matrix[..., 1, 0] = gm - ycc
    matrix[..., 1, 1] = p["g2"] + s * p["c2"] + load + ysense + ysc + ycc
    matrix[..., 1, 2] = -ysense - (ysc if sc else zero)
    rhs[..., 1] = -ysc * shift if sc else zero

    if sc:
        # control node: both sense capacitors in, through the break, and its own load out
        matrix[..., 2, 0] = zero
        matrix[..., 2, 1] = 2 * ysc
        matrix[..., 2, 2] = -2 * ysc - s * p["ccontrol"]
        rhs[..., 2] = -2 * ysc * shift
    else:
        # sense node: both resistors in, its own load, and the gates' load out through the break
        gate_load = s * p["cgate"]
        matrix[..., 2, 0] = zero
        matrix[..., 2, 1] = 2 * ysense
        matrix[..., 2, 2] = -2 * ysense - s * p["csense_node"] - gate_load
        rhs[..., 2] = gate_load * shift

    solution = np.linalg.solve(matrix, rhs[..., None])[..., 0]
    return solution[..., 0], solution[..., 1], solution[..., 2]


def cm_loop_gain(s, p, load):
    """CM loop gain with the loop broken by a unit source, as in the fit bench.

    CT mode: -v(sense) / v(gates). SC mode: -v(output CM) / v(sense capacitors' pins).
    """
    _, output, sense = _cm_nodes(s, p, load, 1.0, 0.0, broken=True)
    driving = output if p.get("sc") else sense
    return -driving / (driving + 1)


def input_cm(s, p, load):
    """Output CM per volt of input CM, CM loop closed."""
    s = np.asarray(s, dtype=complex)
    tail = p["tail_g"] + s * p["tail_c"]
    tail_drive = tail * p["tail_follow"] / (p["tail_follow"] + tail) / 2
    _, output, _ = _cm_nodes(s, p, load, 0.0, tail_drive, broken=False)
    return output
