# Writes ilmota_slice.sch, ilmota_bias.sch, ilmota_bias_slice.sch and ilmota_bias_slice.sym
from pathlib import Path

HERE = Path(__file__).resolve().parent

COLUMN = 400
ROW = 180
BODY_WIRE = 120
TEXT_LINE = 22

# device rows: name, n or p (nl, pl: the low-threshold devices), "drain gate source body", L, W, fingers, column, row;
# c for a cap_mim_m3_1 with "top bottom" (its top plate first) and fingers 1.
# A device is written as its drawn finger (W / fingers wide) times the finger count, because the
# kit scales a corner's threshold shift with the instance's own width, and the extracted core
# has one instance per finger.
SLICE = {
    "title": "ilmota_slice",
    "note": "One of four parallel OTA slices. Currents are per slice at full rate, "
            "quarter rate keeps slice 0 only.\n"
            "Local gates (suffix _l) are taken from the shared lines through pass switches.",
    "ports": [
        ("vdd", "iopin"), ("vss", "iopin"), ("inp", "ipin"), ("inn", "ipin"),
        ("o1p", "iopin"), ("o1n", "iopin"), ("outp", "opin"), ("outn", "opin"),
        ("sense", "ipin"), ("vocm", "ipin"),
        ("vbn", "ipin"), ("vbnc", "ipin"), ("vbp", "ipin"), ("vbpc", "ipin"),
        ("vbpo", "ipin"), ("vbt", "ipin"), ("vbe", "ipin"), ("en", "ipin"), ("enb", "ipin"),
        ("scp", "iopin"), ("scn", "iopin"), ("cms", "iopin"), ("sc", "ipin"),
        ("p1", "ipin"), ("p2", "ipin"), ("pre", "ipin"),
    ],
    "groups": [
        {
            "title": "Input pair and tail",
            "at": (0, 0),
            "text": "m1a/b: 17.5 uA each at gm/ID 10 (L = 2.5 um), W*L = 22 um2 for the\n"
                    "quarter-rate offset and the pair's flicker noise.\n"
                    "m0: weak inversion (gm/ID about 18), so the tail keeps its headroom\n"
                    "at 1.62 V and -40 C. L = 2 um in 7 um fingers, as the vbt replica.",
            "devices": [
                ("m1a", "n", "fa inp tail vss", 2.5, 8.92, 4, 0, 0),
                ("m1b", "n", "fb inn tail vss", 2.5, 8.92, 4, 1, 0),
                ("m0", "n", "tail vbt_l vss vss", 2, 98, 14, 0, 1),
            ],
        },
        {
            "title": "Fold sources and cascodes",
            "at": (1000, 0),
            "text": "m3a/b: 40 uA at gm/ID about 6 (L = 4), 192 um2, so their current error stays small\n"
                    "against gm1 (offset) and against the CMFB's correction. 3 um fingers as the vbp replica.\n"
                    "m4a/b: short L for a low |VT| at 1.62 V. 1.33 um fingers as the replica.\n"
                    "m5a/b: wide, so sa sits high enough for m6 at 1.62 V. 1 um fingers as the vbn cascode replica.",
            "devices": [
                ("m3a", "p", "fa vbp_l vdd vdd", 4, 48, 16, 0, 0),
                ("m3b", "p", "fb vbp_l vdd vdd", 4, 48, 16, 1, 0),
                ("m4a", "p", "o1p vbpc_l fa vdd", 0.18, 11.97, 9, 0, 1),
                ("m4b", "p", "o1n vbpc_l fb vdd", 0.18, 11.97, 9, 1, 1),
                ("m5a", "n", "o1p vbnc_l sa vss", 0.5, 14, 14, 0, 2),
                ("m5b", "n", "o1n vbnc_l sb vss", 0.5, 14, 14, 1, 2),
            ],
        },
        {
            "title": "Sinks",
            "at": (2000, 0),
            "text": "m6a/b: L = 4 for noise and offset. Sized below the fold current minus half\n"
                    "the pair current, so the CMFB cannot lock at a rail. 0.94 um fingers as the replica.\n"
                    "m7a/b: controlled by cmc, equal to the CMFB diode me6, 5 uA nominal per side.\n"
                    "Both near weak inversion for the CMFB's gain.",
            "devices": [
                ("m6a", "n", "sa vbn_l vss vss", 4, 6.58, 7, 0, 0),
                ("m6b", "n", "sb vbn_l vss vss", 4, 6.58, 7, 1, 0),
                ("m7a", "n", "sa cmc vss vss", 1, 2.6, 2, 0, 1),
                ("m7b", "n", "sb cmc vss vss", 1, 2.6, 2, 1, 1),
            ],
        },
        {
            "title": "Output stage",
            "at": (3000, 0),
            "text": "m8a/b: 110 uA at gm/ID about 13.\n"
                    "m9a/b: PMOS loads, 110 uA at gm/ID about 10. 1.27 um fingers as the vbpo replica.\n"
                    "At 55 uA a full-scale step cut the rising side's m8 nearly off, and the convex\n"
                    "sum of the two m8 currents pulled the output common mode down 30 mV in\n"
                    "quarter-rate at 1.62 V, -40 C; at 110 uA it moves 5 mV.",
            "devices": [
                ("m8a", "n", "outp o1p_l vss vss", 0.15, 9.6, 4, 0, 1),
                ("m8b", "n", "outn o1n_l vss vss", 0.15, 9.6, 4, 1, 1),
                ("m9a", "p", "outp vbpo_l vdd vdd", 0.5, 55.88, 44, 0, 0),
                ("m9b", "p", "outn vbpo_l vdd vdd", 0.5, 55.88, 44, 1, 0),
            ],
        },
        {
            "title": "CMFB error amplifier",
            "at": (4000, 0),
            "text": "me1/2: error pair at gm/ID 18 to 20, sense against vocm.\n"
                    "me0: tail in weak inversion like m0, 7 um fingers as the vbt replica.\n"
                    "me3/4: PMOS diode loads, me5 mirrors eb into the diode me6 (equal to m7a/b).\n"
                    "me6c, 1 um fingers at m5's density, holds me6 at the sinks' drain voltage,\n"
                    "so m7a/b copy it exactly instead of 4 % short at 1.62 V, -40 C.\n"
                    "Each slice closes its own CMFB through cmc, with no switch or shared line in the\n"
                    "loop. Shared through pass gates, the line's 0.65 pF of drawn wiring and the gates'\n"
                    "resistance cost the extracted CM loop over 30 deg of phase margin.\n"
                    "me0 takes vbt through a pass gate of its own (sp21/sp22), open in SC mode, so the\n"
                    "amplifier draws nothing there while the main tail m0 runs on.",
            "devices": [
                ("me1", "n", "ea sense etail vss", 1, 4, 1, 0, 1),
                ("me2", "n", "eb vocm etail vss", 1, 4, 1, 1, 1),
                ("me0", "n", "etail vbte_l vss vss", 2, 28, 4, 0, 2),
                ("me3", "p", "ea ea vdd vdd", 0.8, 3.5, 1, 0, 0),
                ("me4", "p", "eb eb vdd vdd", 0.8, 3.5, 1, 1, 0),
                ("me5", "p", "cmc eb vdd vdd", 0.8, 3.5, 1, 2, 0),
                ("me6", "n", "xe6 cmc vss vss", 1, 2.6, 2, 2, 2),
                ("me6c", "n", "cmc vbnc_l xe6 vss", 0.5, 3, 3, 2, 1),
            ],
        },
        {
            "title": "Pass switches",
            "at": (0, 1000),
            "text": "Every gate the slice takes from a shared line passes a transmission gate,\n"
                    "so a disabled slice is cut off from the lines. At 1.62 V and -40 C a standard gate\n"
                    "is nearly off from 0.8 to 1.0 V (over 200 kOhm at 0.9 V), where o1 and vbn\n"
                    "sit, so the NMOS half is a low-threshold device. Off, it has VGS = 0 on an NMOS line\n"
                    "and leaks well under 1 nA at ff, 85 C; a low-threshold PMOS there leaked 0.4 uA, and\n"
                    "a wide one (L = 0.35) slowed the lines and the CM loop.\n"
                    "vbt gets 8 um: the error tail's drain, which follows vocm and sense, couples into it,\n"
                    "and a soft vbt turns that into a slow output CM disturbance.",
            "devices": [
                ("sp1", "nl", "vbn en vbn_l vss", 0.15, 2, 1, 0, 0),
                ("sp2", "p", "vbn enb vbn_l vdd", 0.15, 2, 1, 1, 0),
                ("sp3", "nl", "vbnc en vbnc_l vss", 0.15, 2, 1, 2, 0),
                ("sp4", "p", "vbnc enb vbnc_l vdd", 0.15, 2, 1, 3, 0),
                ("sp5", "nl", "vbt en vbt_l vss", 0.15, 8, 2, 0, 1),
                ("sp6", "p", "vbt enb vbt_l vdd", 0.15, 4, 1, 1, 1),
                ("sp7", "nl", "vbp en vbp_l vss", 0.15, 2, 1, 2, 1),
                ("sp8", "p", "vbp enb vbp_l vdd", 0.15, 2, 1, 3, 1),
                ("sp9", "nl", "vbpc en vbpc_l vss", 0.15, 2, 1, 0, 2),
                ("sp10", "p", "vbpc enb vbpc_l vdd", 0.15, 2, 1, 1, 2),
                ("sp11", "nl", "vbpo en vbpo_l vss", 0.15, 2, 1, 2, 2),
                ("sp12", "p", "vbpo enb vbpo_l vdd", 0.15, 2, 1, 3, 2),
                ("sp17", "nl", "o1p en o1p_l vss", 0.15, 2, 1, 0, 4),
                ("sp18", "p", "o1p enb o1p_l vdd", 0.15, 2, 1, 1, 4),
                ("sp19", "nl", "o1n en o1n_l vss", 0.15, 2, 1, 2, 4),
                ("sp20", "p", "o1n enb o1n_l vdd", 0.15, 2, 1, 3, 4),
                ("sp21", "nl", "vbt ct vbte_l vss", 0.15, 2, 1, 0, 5),
                ("sp22", "p", "vbt ctb vbte_l vdd", 0.15, 2, 1, 1, 5),
            ],
        },
        {
            "title": "Pull switches",
            "at": (1800, 1000),
            "text": "While the slice is disabled every local gate is pulled to its off rail,\n"
                    "NMOS gates to vss and PMOS gates to vdd. The tail, fold and error nodes\n"
                    "go to vdd, so the pair and the error amplifier stay off. The nodes between\n"
                    "two off devices (sa, sb, xe6) go to vss, or they float and drift for microseconds.\n"
                    "With fa at vdd, m4a/b (L = 0.18, VGS = 0) leak about 12 nA each into o1 at ff, 85 C.\n"
                    "That is common to both sides and small against the 5 uA per side the CMFB controls,\n"
                    "and pulling fa low instead would open a path from the tail pull-up through the pair.\n"
                    "The CT error amplifier's nodes follow ct, so it is off in SC mode too. In the SC\n"
                    "loop cms goes to vdd and Cr's plates to vss whenever the slice's SC loop is off.\n"
                    "sq20 sits on cms with about 1.2 V across it, so it is long: at L = 0.15 it would\n"
                    "leak a few nA at ff, 85 C and move the output CM by tens of mV per us.",
            "devices": [
                ("sq1", "n", "vbn_l enb vss vss", 0.15, 0.42, 1, 0, 0),
                ("sq2", "n", "vbnc_l enb vss vss", 0.15, 0.42, 1, 1, 0),
                ("sq3", "n", "vbt_l enb vss vss", 0.15, 0.42, 1, 2, 0),
                ("sq5", "n", "cmc enb vss vss", 0.15, 0.42, 1, 0, 1),
                ("sq6", "n", "o1p_l enb vss vss", 0.15, 0.42, 1, 1, 1),
                ("sq7", "n", "o1n_l enb vss vss", 0.15, 0.42, 1, 2, 1),
                ("sq8", "p", "vbp_l en vdd vdd", 0.15, 0.42, 1, 0, 2),
                ("sq9", "p", "vbpc_l en vdd vdd", 0.15, 0.42, 1, 1, 2),
                ("sq10", "p", "vbpo_l en vdd vdd", 0.15, 0.42, 1, 2, 2),
                ("sq11", "p", "tail en vdd vdd", 0.15, 0.42, 1, 3, 2),
                ("sq12", "p", "etail ct vdd vdd", 0.15, 0.42, 1, 0, 3),
                ("sq13", "p", "fa en vdd vdd", 0.15, 0.42, 1, 1, 3),
                ("sq14", "p", "fb en vdd vdd", 0.15, 0.42, 1, 2, 3),
                ("sq15", "p", "ea ct vdd vdd", 0.15, 0.42, 1, 3, 3),
                ("sq16", "p", "eb ct vdd vdd", 0.15, 0.42, 1, 0, 4),
                ("sq17", "n", "sa enb vss vss", 0.15, 0.42, 1, 1, 4),
                ("sq18", "n", "sb enb vss vss", 0.15, 0.42, 1, 2, 4),
                ("sq19", "n", "xe6 enb vss vss", 0.15, 0.42, 1, 3, 4),
                ("sq20", "p", "cms sck vdd vdd", 0.5, 0.42, 1, 0, 5),
                ("sq21", "n", "rpt sckb vss vss", 0.15, 0.42, 1, 1, 5),
                ("sq22", "n", "rpb sckb vss vss", 0.15, 0.42, 1, 2, 5),
                ("sq23", "n", "rnt sckb vss vss", 0.15, 0.42, 1, 3, 5),
                ("sq24", "n", "rnb sckb vss vss", 0.15, 0.42, 1, 0, 6),
                ("sq25", "n", "vbte_l ctb vss vss", 0.15, 0.42, 1, 1, 6),
            ],
        },
        {
            "title": "Switched-capacitor CMFB",
            "at": (0, 3000),
            "text": "In SC mode cms follows the output common mode through Cs (csp, csn):\n"
                    "cms = vbe + (ocm - vocm) once the refresh has settled. me5s (W/L 16/1, weak\n"
                    "inversion, 5 uA and about 70 uS) then feeds the CMFB diode me6 in place of me5.\n"
                    "It is PMOS because the second stage inverts: a rising common mode must raise o1,\n"
                    "so the sinks must carry less, and a node that follows the outputs can only do that\n"
                    "through a PMOS into the NMOS diode. vbe is me5s's replica at 5 uA in the bias.\n"
                    "Cr (crp, crn) sits on vocm and vbe in p1 (amplify) and beside Cs in p2 (reset).\n"
                    "pre holds cms at vbe while the bias comes up. sd1 takes back the charge that p2's\n"
                    "falling edge leaves on cms through sw2, sw8 and their wiring, sd2 the charge that\n"
                    "p1's falling edge leaves on crp's top plate; both sized on the extracted core at tt\n"
                    "(refreshed output CM against vocm: sd1 as wide as sw2 +22 mV, sd1 0.9 um +16 mV,\n"
                    "then 0.8 um dummies on both top plates -45 mV, sd2 alone at 0.42 um -8 mV).\n"
                    "Cs 40 fF and Cr 35 fF per side: 0.3 pF per output over the four slices.",
            "devices": [
                ("me5s", "p", "cmc cms vdd vdd", 1, 16, 4, 0, 0),
                ("sw1", "n", "cms prek vbe vss", 0.5, 0.42, 1, 1, 0),
                ("sw2", "n", "rpt p2k cms vss", 0.15, 0.42, 1, 0, 1),
                ("sw3", "n", "rpt p1k vbe vss", 0.15, 0.42, 1, 1, 1),
                ("sw4", "nl", "rpb p2k scp vss", 0.15, 1, 1, 2, 1),
                ("sw5", "p", "rpb p2kb scp vdd", 0.15, 1, 1, 3, 1),
                ("sw6", "nl", "rpb p1k vocm vss", 0.15, 1, 1, 4, 1),
                ("sw7", "p", "rpb p1kb vocm vdd", 0.15, 1, 1, 5, 1),
                ("sw8", "n", "rnt p2k cms vss", 0.15, 0.42, 1, 0, 2),
                ("sw9", "n", "rnt p1k vbe vss", 0.15, 0.42, 1, 1, 2),
                ("sw10", "nl", "rnb p2k scn vss", 0.15, 1, 1, 2, 2),
                ("sw11", "p", "rnb p2kb scn vdd", 0.15, 1, 1, 3, 2),
                ("sw12", "nl", "rnb p1k vocm vss", 0.15, 1, 1, 4, 2),
                ("sw13", "p", "rnb p1kb vocm vdd", 0.15, 1, 1, 5, 2),
                ("sd1", "n", "cms p2kb cms vss", 0.15, 0.9, 1, 2, 0),
                ("sd2", "n", "rpt p1kb rpt vss", 0.15, 0.42, 1, 3, 0),
                ("csp", "c", "cms scp", 4.47, 4.47, 1, 0, 3),
                ("csn", "c", "cms scn", 4.47, 4.47, 1, 1, 3),
                ("crp", "c", "rpt rpb", 4.18, 4.18, 1, 2, 3),
                ("crn", "c", "rnt rnb", 4.18, 4.18, 1, 3, 3),
            ],
        },
        {
            "title": "Mode and phase gating",
            "at": (2600, 3000),
            "text": "sck = en and sc runs this slice's SC loop, ct = en and not sc its CT error\n"
                    "amplifier. Each phase reaches the switches only while sck is high, so a disabled\n"
                    "slice leaves its capacitors on their pulls and never kicks vbe or vocm.\n"
                    "The inner nodes of the NAND and NOR stacks are pulled to vss while the slice is\n"
                    "off. Each stack takes the enable at its rail-side end, so the pull never meets a\n"
                    "conducting path to the other rail (g8 on the NOR's PMOS stack pulls down too, since\n"
                    "with sc low that node joins ct, which is low).",
            "devices": [
                ("g1p", "p", "sckb en vdd vdd", 0.15, 0.42, 1, 0, 0),
                ("g2p", "p", "sckb sc vdd vdd", 0.15, 0.42, 1, 1, 0),
                ("g1n", "n", "sckb en xg1 vss", 0.15, 0.42, 1, 0, 1),
                ("g2n", "n", "xg1 sc vss vss", 0.15, 0.42, 1, 1, 1),
                ("g3p", "p", "sck sckb vdd vdd", 0.15, 0.42, 1, 2, 0),
                ("g3n", "n", "sck sckb vss vss", 0.15, 0.42, 1, 2, 1),
                ("g4", "n", "xg1 enb vss vss", 0.15, 0.42, 1, 3, 1),
                ("g5p", "p", "xg2 enb vdd vdd", 0.15, 0.42, 1, 0, 2),
                ("g6p", "p", "ct sc xg2 vdd", 0.15, 0.42, 1, 1, 2),
                ("g5n", "n", "ct enb vss vss", 0.15, 0.42, 1, 0, 3),
                ("g6n", "n", "ct sc vss vss", 0.15, 0.42, 1, 1, 3),
                ("g7p", "p", "ctb ct vdd vdd", 0.15, 0.42, 1, 2, 2),
                ("g7n", "n", "ctb ct vss vss", 0.15, 0.42, 1, 2, 3),
                ("g8", "n", "xg2 enb vss vss", 0.15, 0.42, 1, 3, 3),
                ("h1p", "p", "p1kb p1 vdd vdd", 0.15, 0.42, 1, 0, 4),
                ("h2p", "p", "p1kb sck vdd vdd", 0.15, 0.42, 1, 1, 4),
                ("h1n", "n", "p1kb sck xh1 vss", 0.15, 0.42, 1, 0, 5),
                ("h2n", "n", "xh1 p1 vss vss", 0.15, 0.42, 1, 1, 5),
                ("h3p", "p", "p1k p1kb vdd vdd", 0.15, 0.42, 1, 2, 4),
                ("h3n", "n", "p1k p1kb vss vss", 0.15, 0.42, 1, 2, 5),
                ("h4", "n", "xh1 sckb vss vss", 0.15, 0.42, 1, 3, 5),
                ("h5p", "p", "p2kb p2 vdd vdd", 0.15, 0.42, 1, 0, 6),
                ("h6p", "p", "p2kb sck vdd vdd", 0.15, 0.42, 1, 1, 6),
                ("h5n", "n", "p2kb sck xh2 vss", 0.15, 0.42, 1, 0, 7),
                ("h6n", "n", "xh2 p2 vss vss", 0.15, 0.42, 1, 1, 7),
                ("h7p", "p", "p2k p2kb vdd vdd", 0.15, 0.42, 1, 2, 6),
                ("h7n", "n", "p2k p2kb vss vss", 0.15, 0.42, 1, 2, 7),
                ("h8", "n", "xh2 sckb vss vss", 0.15, 0.42, 1, 3, 7),
                ("h9p", "p", "prekb pre vdd vdd", 0.15, 0.42, 1, 0, 8),
                ("h10p", "p", "prekb sck vdd vdd", 0.15, 0.42, 1, 1, 8),
                ("h9n", "n", "prekb sck xh3 vss", 0.15, 0.42, 1, 0, 9),
                ("h10n", "n", "xh3 pre vss vss", 0.15, 0.42, 1, 1, 9),
                ("h11p", "p", "prek prekb vdd vdd", 0.15, 0.42, 1, 2, 8),
                ("h11n", "n", "prek prekb vss vss", 0.15, 0.42, 1, 2, 9),
                ("h12", "n", "xh3 sckb vss vss", 0.15, 0.42, 1, 3, 9),
            ],
        },
    ],
}

BIAS_SLICE = {
    "title": "ilmota_bias_slice",
    "note": "Bias branch for one OTA slice, 10 uA per branch. Each line is made on a local node\n"
            "(suffix _l) from one finger of the device it biases.",
    "ports": [
        ("vdd", "iopin"), ("vss", "iopin"), ("vr", "ipin"), ("vbn", "opin"),
        ("vbnc", "opin"), ("vbp", "opin"), ("vbpc", "opin"), ("vbpo", "opin"),
        ("vbt", "opin"), ("vbe", "opin"), ("en", "ipin"), ("enb", "ipin"),
    ],
    "groups": [
        {
            "title": "Reference gate",
            "at": (0, 0),
            "text": "vr reaches the local sinks through a transmission gate\n"
                    "and is pulled to vss while the branch is off.",
            "devices": [
                ("s1", "nl", "vr en vr_l vss", 0.15, 2, 1, 0, 0),
                ("s2", "p", "vr enb vr_l vdd", 0.15, 2, 1, 1, 0),
                ("q1", "n", "vr_l enb vss vss", 0.15, 0.42, 1, 2, 0),
            ],
        },
        {
            "title": "Line switches and pulls",
            "at": (0, 500),
            "text": "Each local line passes a transmission gate onto the shared line.\n"
                    "While the branch is off the local node is pulled to its off rail, and so is\n"
                    "every node between a device and its cascode (q14 to q18).\n"
                    "Gates as in the slice: a low-threshold NMOS half, which conducts from 0.8 to 1.0 V\n"
                    "at 1.62 V and -40 C, and a standard PMOS half.",
            "devices": [
                ("s3", "nl", "vbp en vbp_l vss", 0.15, 2, 1, 0, 0),
                ("s4", "p", "vbp enb vbp_l vdd", 0.15, 2, 1, 1, 0),
                ("q3", "p", "vbp_l en vdd vdd", 0.15, 0.42, 1, 2, 0),
                ("s5", "nl", "vbpc en vbpc_l vss", 0.15, 2, 1, 0, 1),
                ("s6", "p", "vbpc enb vbpc_l vdd", 0.15, 2, 1, 1, 1),
                ("q5", "p", "vbpc_l en vdd vdd", 0.15, 0.42, 1, 2, 1),
                ("s7", "nl", "vbpo en vbpo_l vss", 0.15, 2, 1, 0, 2),
                ("s8", "p", "vbpo enb vbpo_l vdd", 0.15, 2, 1, 1, 2),
                ("q7", "p", "vbpo_l en vdd vdd", 0.15, 0.42, 1, 2, 2),
                ("s9", "nl", "vbn en vbn_l vss", 0.15, 2, 1, 0, 3),
                ("s10", "p", "vbn enb vbn_l vdd", 0.15, 2, 1, 1, 3),
                ("q9", "n", "vbn_l enb vss vss", 0.15, 0.42, 1, 2, 3),
                ("s11", "nl", "vbnc en vbnc_l vss", 0.15, 2, 1, 0, 4),
                ("s12", "p", "vbnc enb vbnc_l vdd", 0.15, 2, 1, 1, 4),
                ("q11", "n", "vbnc_l enb vss vss", 0.15, 0.42, 1, 2, 4),
                ("s13", "nl", "vbt en vbt_l vss", 0.15, 8, 2, 0, 5),
                ("s14", "p", "vbt enb vbt_l vdd", 0.15, 4, 1, 1, 5),
                ("q13", "n", "vbt_l enb vss vss", 0.15, 0.42, 1, 2, 5),
                ("q14", "p", "xp1 en vdd vdd", 0.15, 0.42, 1, 3, 0),
                ("q15", "p", "xp4 en vdd vdd", 0.15, 0.42, 1, 3, 1),
                ("q16", "p", "xp6 en vdd vdd", 0.15, 0.42, 1, 3, 2),
                ("q17", "n", "xn4 enb vss vss", 0.15, 0.42, 1, 3, 3),
                ("q18", "n", "xn6 enb vss vss", 0.15, 0.42, 1, 3, 4),
                ("s15", "nl", "vbe en vbe_l vss", 0.15, 2, 1, 0, 6),
                ("s16", "p", "vbe enb vbe_l vdd", 0.15, 2, 1, 1, 6),
                ("q19", "p", "vbe_l en vdd vdd", 0.15, 0.42, 1, 2, 6),
            ],
        },
        {
            "title": "Sinks from the reference",
            "at": (1800, 0),
            "text": "n1-n3 each equal the reference diode r0 (four 1 um fingers),\n"
                    "so each pulls 10 uA out of a PMOS line. Four fingers per replica\n"
                    "halve the replicas' mismatch, which reaches the output common mode\n"
                    "in quarter-rate, and slew the lines' gate load at wake-up.",
            "devices": [
                ("n1", "n", "vbp_l vr_l vss vss", 1, 4, 4, 0, 0),
                ("n2", "n", "vbpc_l vr_l vss vss", 1, 4, 4, 1, 0),
                ("n3", "n", "vbpo_l vr_l vss vss", 1, 4, 4, 2, 0),
                ("n7", "n", "vbe_l vr_l vss vss", 1, 2, 2, 3, 0),
            ],
        },
        {
            "title": "PMOS lines",
            "at": (1800, 500),
            "text": "vbp: p1 is four 3 um fold-source fingers (m3) under its cascode p1c,\n"
                    "four 1.33 um fingers of m4. vbpc: low-density diode p2, long enough that\n"
                    "the fold sources keep 90 mV over VDSAT at 1.62 V, -40 C.\n"
                    "vbpo: p3 is four 1.27 um fingers of the output load m9.\n"
                    "vbe: p7 is the SC loop's me5s (16/1 in four fingers) at its 5 uA, from n7, half of r0.",
            "devices": [
                ("p1", "p", "xp1 vbp_l vdd vdd", 4, 12, 4, 0, 0),
                ("p1c", "p", "vbp_l vbpc_l xp1 vdd", 0.18, 5.32, 4, 0, 1),
                ("p2", "p", "vbpc_l vbpc_l vdd vdd", 1.3, 1.68, 4, 1, 0),
                ("p3", "p", "vbpo_l vbpo_l vdd vdd", 0.5, 5.08, 4, 2, 0),
                ("p7", "p", "vbe_l vbe_l vdd vdd", 1, 16, 4, 3, 0),
            ],
        },
        {
            "title": "PMOS sources for the NMOS lines",
            "at": (1800, 1100),
            "text": "p4 and p6 with cascodes p4c and p6c copy the fold-source branch\n"
                    "and feed the vbn and vbt lines. Taking these currents from vbp\n"
                    "makes the sinks and tails track the fold sources, so p1's own\n"
                    "mismatch cancels out of the current the CMFB has to supply.\n"
                    "p5 feeds the cascode line vbnc, whose current need not be exact, so it has\n"
                    "no cascode: one left p5 in triode at 1.62 V, 85 C.",
            "devices": [
                ("p4", "p", "xp4 vbp_l vdd vdd", 4, 24, 8, 0, 0),
                ("p4c", "p", "vbn_l vbpc_l xp4 vdd", 0.18, 10.64, 8, 0, 1),
                ("p5", "p", "vbnc_l vbp_l vdd vdd", 4, 12, 4, 1, 0),
                ("p6", "p", "xp6 vbp_l vdd vdd", 4, 24, 8, 2, 0),
                ("p6c", "p", "vbt_l vbpc_l xp6 vdd", 0.18, 10.64, 8, 2, 1),
            ],
        },
        {
            "title": "NMOS lines",
            "at": (1800, 1700),
            "text": "vbn: n4 is eight 0.94 um fingers of the sink m6 under n4c, 1 um fingers at m5's density.\n"
                    "vbnc: low-density diode n5, low enough for p5 at 85 C, high enough for m6.\n"
                    "vbt: n6 is eight 7 um fingers of the tail m0 under the wide cascode n6c on vbn,\n"
                    "which holds n6's drain within 40 mV of the tail's own 0.16 to 0.24 V. Its gate\n"
                    "was on vbnc, 1.2 V, which left it in triode at ff, 85 C.",
            "devices": [
                ("n4c", "n", "vbn_l vbnc_l xn4 vss", 0.5, 13, 13, 0, 0),
                ("n4", "n", "xn4 vbn_l vss vss", 4, 7.52, 8, 0, 1),
                ("n5", "n", "vbnc_l vbnc_l vss vss", 6, 1.68, 4, 1, 0),
                ("n6c", "n", "vbt_l vbn_l xn6 vss", 1, 32, 8, 2, 0),
                ("n6", "n", "xn6 vbt_l vss vss", 2, 56, 8, 2, 1),
            ],
        },
    ],
}

BIAS = {
    "title": "ilmota_bias",
    "note": "Reference, enable decode and four bias branches, one per OTA slice.\n"
            "ibias is 10 uA, which gives 10 uA per branch and slice.",
    "ports": [
        ("vdd", "iopin"), ("vss", "iopin"), ("ibias", "ipin"), ("pd", "ipin"),
        ("quarter", "ipin"), ("vbn", "opin"), ("vbnc", "opin"), ("vbp", "opin"),
        ("vbpc", "opin"), ("vbpo", "opin"), ("vbt", "opin"), ("vbe", "opin"), ("en0", "opin"),
        ("en1", "opin"), ("en2", "opin"), ("en3", "opin"), ("enb0", "opin"),
        ("enb1", "opin"), ("enb2", "opin"), ("enb3", "opin"),
    ],
    "groups": [
        {
            "title": "Reference diode and ibias switch",
            "at": (0, 0),
            "text": "r0 is four 1 um fingers, and each branch sink is a copy of it.\n"
                    "In power-down r0s opens ibias from the diode and r0q pulls vr to vss.",
            "devices": [
                ("r0s", "n", "ibias en0 vr vss", 0.15, 10, 2, 0, 0),
                ("r0", "n", "vr vr vss vss", 1, 4, 4, 1, 0),
                ("r0q", "n", "vr enb0 vss vss", 0.15, 0.42, 1, 2, 0),
            ],
        },
        {
            "title": "Decode",
            "at": (0, 500),
            "text": "en0 = not pd, en1 to en3 = not (pd or quarter),\n"
                    "each with its complement enb. o3n holds the NOR's inner node at vss\n"
                    "in power-down, where pd and quarter high would leave it floating.\n"
                    "It goes to vss, where o2p and o1n already hold it when quarter is low.",
            "devices": [
                ("i1p", "p", "en0x pd vdd vdd", 0.15, 1, 1, 0, 0),
                ("i1n", "n", "en0x pd vss vss", 0.15, 0.5, 1, 0, 1),
                ("i2p", "p", "enb0 en0x vdd vdd", 0.15, 1, 1, 1, 0),
                ("i2n", "n", "enb0 en0x vss vss", 0.15, 0.5, 1, 1, 1),
                ("i9p", "p", "en0 enb0 vdd vdd", 0.15, 1, 1, 2, 0),
                ("i9n", "n", "en0 enb0 vss vss", 0.15, 0.5, 1, 2, 1),
                ("o1p", "p", "no1 pd vdd vdd", 0.15, 2, 1, 0, 2),
                ("o2p", "p", "nor quarter no1 vdd", 0.15, 2, 1, 0, 3),
                ("o1n", "n", "nor pd vss vss", 0.15, 0.5, 1, 0, 4),
                ("o2n", "n", "nor quarter vss vss", 0.15, 0.5, 1, 1, 4),
                ("o3n", "n", "no1 pd vss vss", 0.15, 0.42, 1, 1, 5),
                ("i3p", "p", "enb1 nor vdd vdd", 0.15, 1, 1, 1, 2),
                ("i3n", "n", "enb1 nor vss vss", 0.15, 0.5, 1, 1, 3),
                ("i4p", "p", "en1 enb1 vdd vdd", 0.15, 1, 1, 2, 2),
                ("i4n", "n", "en1 enb1 vss vss", 0.15, 0.5, 1, 2, 3),
                ("i5p", "p", "enb2 nor vdd vdd", 0.15, 1, 1, 3, 0),
                ("i5n", "n", "enb2 nor vss vss", 0.15, 0.5, 1, 3, 1),
                ("i6p", "p", "en2 enb2 vdd vdd", 0.15, 1, 1, 4, 0),
                ("i6n", "n", "en2 enb2 vss vss", 0.15, 0.5, 1, 4, 1),
                ("i7p", "p", "enb3 nor vdd vdd", 0.15, 1, 1, 3, 2),
                ("i7n", "n", "enb3 nor vss vss", 0.15, 0.5, 1, 3, 3),
                ("i8p", "p", "en3 enb3 vdd vdd", 0.15, 1, 1, 4, 2),
                ("i8n", "n", "en3 enb3 vss vss", 0.15, 0.5, 1, 4, 3),
            ],
        },
        {
            "title": "Power-down pulls",
            "at": (1400, 0),
            "text": "The shared lines go to their off rails while enb0 is high.",
            "devices": [
                ("l1", "n", "vbn enb0 vss vss", 0.15, 0.42, 1, 0, 0),
                ("l2", "n", "vbnc enb0 vss vss", 0.15, 0.42, 1, 1, 0),
                ("l3", "n", "vbt enb0 vss vss", 0.15, 0.42, 1, 2, 0),
                ("l4", "p", "vbp en0 vdd vdd", 0.15, 0.42, 1, 0, 1),
                ("l5", "p", "vbpc en0 vdd vdd", 0.15, 0.42, 1, 1, 1),
                ("l6", "p", "vbpo en0 vdd vdd", 0.15, 0.42, 1, 2, 1),
                ("l7", "p", "vbe en0 vdd vdd", 0.15, 0.42, 1, 3, 1),
            ],
        },
        {
            "title": "Start-up",
            "at": (1400, 700),
            "text": "vbp carries every fold source's gate, over 10 pF, and its 40 uA sinks took\n"
                    "300 ns to pull it down after pd, while the lines fed from it waited.\n"
                    "k2/k3 pull vbp down until vbn, the last line to come up, passes the\n"
                    "threshold of the starved inverter k1p/k1n, then let go.",
            "devices": [
                ("k1p", "p", "kg vbn vdd vdd", 8, 0.42, 1, 0, 0),
                ("k1n", "n", "kg vbn vss vss", 0.5, 1, 1, 0, 1),
                ("k2", "n", "vbp en0 xk vss", 0.15, 2, 1, 1, 0),
                ("k3", "n", "xk kg vss vss", 0.15, 2, 1, 1, 1),
            ],
        },
    ],
    "wires": {
        "title": "Wire loads",
        "at": (3400, 0),
        "text": "Estimated loads of the lines from the bias to the drawn core, whose\n"
                "own wiring comes from its extraction.",
        "loads": [
            ("cw1", "vbn", "20f"), ("cw2", "vbnc", "20f"), ("cw3", "vbp", "20f"),
            ("cw4", "vbpc", "20f"), ("cw5", "vbpo", "20f"), ("cw6", "vbt", "20f"), ("cw15", "vbe", "20f"),
            ("cw7", "en0", "10f"), ("cw8", "en1", "10f"), ("cw9", "en2", "10f"),
            ("cw10", "en3", "10f"), ("cw11", "enb0", "10f"), ("cw12", "enb1", "10f"),
            ("cw13", "enb2", "10f"), ("cw14", "enb3", "10f"),
        ],
    },
    "blocks": {
        "title": "Bias branches",
        "at": (2200, 1300),
        "text": "xb0 to xb3 follow en0 to en3, so quarter rate keeps xb0 only\n"
                "and the line currents track the number of active slices.",
    },
}

# bias slice symbol pins in pin order: name, direction, x, y
BLOCK_PINS = [
    ("vdd", "inout", -110, -60), ("vss", "inout", -110, -40), ("vr", "in", -110, -10),
    ("vbn", "out", 110, -50), ("vbnc", "out", 110, -30), ("vbp", "out", 110, -10),
    ("vbpc", "out", 110, 10), ("vbpo", "out", 110, 30), ("vbt", "out", 110, 50),
    ("vbe", "out", 110, 70), ("en", "in", -110, 40), ("enb", "in", -110, 60),
]


def finger_width(name, width, fingers):
    """Width of one drawn finger, on the 5 nm grid that the layout draws."""
    finger = round(width / fingers, 3)
    if abs(finger * 200 - round(finger * 200)) > 1e-6:
        raise ValueError(f"{name}: fingers of {width} / {fingers} um are off the 5 nm grid")
    return finger


def finger_junctions(finger, fingers):
    """One finger's share of the junctions of its array, whose strips the fingers share."""
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return {
        "ad": drains * finger * 0.29 / fingers,
        "as": sources * finger * 0.29 / fingers,
        "pd": 2 * drains * (finger + 0.29) / fingers,
        "ps": 2 * sources * (finger + 0.29) / fingers,
    }


class Sheet:
    def __init__(self, cell):
        self.lines = [
            "v {xschem version=3.4.7 file_version=1.2",
            "* Generated by make_schematics.py from its device tables, edit those instead",
            "}",
            "G {}", "K {}", "V {}", "S {}", "E {}",
        ]
        self.labels = 0
        self.text(cell["title"], -1000, -400, 0.8)
        self.text(cell["note"] + "\nGenerated by xschem/make_schematics.py.", -1000, -330, 0.4)
        for index, (net, kind) in enumerate(cell["ports"]):
            self.lines.append(f"C {{{kind}.sym}} -800 {index * 40} 0 0 {{name=p{index + 1} lab={net}}}")
        for group in cell["groups"]:
            self.group(group)

    def text(self, body, x, y, size):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def label(self, x, y, net, flip):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def heading(self, group):
        x, y = group["at"]
        self.text(group["title"], x - 160, y, 0.6)
        self.text(group["text"], x - 160, y + 40, 0.35)
        return x, y + 40 + TEXT_LINE * (group["text"].count("\n") + 1) + 100

    def group(self, group):
        x0, y0 = self.heading(group)
        for name, kind, nets, length, width, fingers, column, row in group["devices"]:
            x, y = x0 + column * COLUMN, y0 + row * ROW
            if kind == "c":
                self.mim(name, nets.split(), length, width, x, y)
            else:
                self.mosfet(name, kind, nets.split(), length, width, fingers, x, y)

    def mosfet(self, name, kind, nets, length, width, fingers, x, y):
        model = {"n": "nfet_01v8", "p": "pfet_01v8", "nl": "nfet_01v8_lvt", "pl": "pfet_01v8_lvt"}[kind]
        drain, gate, source, body = nets
        finger = finger_width(name, width, fingers)
        junctions = " ".join(f"{key}={value:.10g}" for key, value in finger_junctions(finger, fingers).items())
        self.lines.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
                          f"{{name={name} L={length:g} W={finger:g} nf=1 mult={fingers} {junctions} model={model}}}")

        # the nfet has its drain on top, the pfet its source
        top, bottom = (drain, source) if kind[0] == "n" else (source, drain)
        self.wire(x + 20, y - 30, x + 20, y - 50, top)
        self.label(x + 20, y - 50, top, 1)
        self.wire(x + 20, y + 30, x + 20, y + 50, bottom)
        self.label(x + 20, y + 50, bottom, 1)
        self.wire(x - 20, y, x - 40, y, gate)
        self.label(x - 40, y, gate, 0)
        self.wire(x + 20, y, x + 20 + BODY_WIRE, y, body)
        self.label(x + 20 + BODY_WIRE, y, body, 1)

    def mim(self, name, nets, length, width, x, y):
        top, bottom = nets
        self.lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
                          f"{{name={name} model=cap_mim_m3_1 W={width:g} L={length:g} MF=1 spiceprefix=X}}")
        self.wire(x, y - 30, x, y - 50, top)
        self.label(x, y - 50, top, 1)
        self.wire(x, y + 30, x, y + 50, bottom)
        self.label(x, y + 50, bottom, 1)

    def capacitor(self, name, net, value, x, y):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        self.wire(x, y - 30, x, y - 50, net)
        self.label(x, y - 50, net, 1)
        self.wire(x, y + 30, x, y + 50, "vss")
        self.label(x, y + 50, "vss", 1)

    def block(self, name, nets, x, y):
        self.lines.append(f"C {{ilmota_bias_slice.sym}} {x} {y} 0 0 {{name={name}}}")
        for (_, _, px, py), net in zip(BLOCK_PINS, nets):
            self.label(x + px, y + py, net, 0 if px < 0 else 1)

    def write(self, path):
        path.write_text("\n".join(self.lines) + "\n")


def bias_slice_symbol():
    lines = [
        "v {xschem version=3.4.7 file_version=1.2",
        "* Generated by make_schematics.py",
        "}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=xb0"\n}',
        "V {}", "S {}", "E {}",
        "L 4 -90 -80 90 -80 {}",
        "L 4 90 -80 90 80 {}",
        "L 4 90 80 -90 80 {}",
        "L 4 -90 80 -90 -80 {}",
    ]
    for name, direction, x, y in BLOCK_PINS:
        edge = -90 if x < 0 else 90
        lines.append(f"L 4 {x} {y} {edge} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        if x < 0:
            lines.append(f"T {{{name}}} -85 {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"T {{{name}}} 85 {y - 6} 0 1 0.2 0.2 {{}}")
    lines.append("T {@symname} -90 -110 0 0 0.3 0.3 {}")
    lines.append("T {@name} 90 85 0 1 0.3 0.3 {}")
    return "\n".join(lines) + "\n"


def main():
    Sheet(SLICE).write(HERE / "ilmota_slice.sch")
    Sheet(BIAS_SLICE).write(HERE / "ilmota_bias_slice.sch")
    (HERE / "ilmota_bias_slice.sym").write_text(bias_slice_symbol())

    bias = Sheet(BIAS)
    wires = BIAS["wires"]
    x, y = bias.heading(wires)
    for index, (name, net, value) in enumerate(wires["loads"]):
        bias.capacitor(name, net, value, x + (index % 4) * 200, y + (index // 4) * 180)
    blocks = BIAS["blocks"]
    x, y = bias.heading(blocks)
    for index in range(4):
        nets = ["vdd", "vss", "vr", "vbn", "vbnc", "vbp", "vbpc", "vbpo", "vbt", "vbe", f"en{index}", f"enb{index}"]
        bias.block(f"xb{index}", nets, x + (index % 2) * 600, y + 100 + (index // 2) * 300)
    bias.write(HERE / "ilmota_bias.sch")


if __name__ == "__main__":
    main()
