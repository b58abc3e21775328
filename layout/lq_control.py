"""lq_control drawn: quench enable, reset request, the reset's abort, the wake sequencer, QOUT.

Drawn by `make layout` (layout/channel.py), which writes build/gds/lq_control.gds.

lq_oneshot's floor plan and its row, cap, resistor and track functions: one double row, pfets on
top (gate bars down, sources up to the VDD n-tap rail), nfets below (gate bars up, sources down
to the VSS substrate-tap rail), between them a channel of met3 tracks, one net a track (nets
whose spans are apart share one). Left to right: the slow wake logic (the 7 ns bound's timer,
the bias-settle timer, PDB, HOLD, WRST, the wake reset's end, the WDONE latch, WAKE's NOR), then
the reset logic (RSTB, REQ, TD, PRE, ABORT, RSTRB), then Y, QOUT and the quench fast path (QENB,
QEN) in adjacent columns at the right end, where Q, QENB and QEN are labelled; the 1.6 ns timer
of the wake reset's end right of them, beside its resistor. Left of the rows the bias-settle
resistor (398 um) folded in sixteen legs and the 7 ns timer's (49 um) in two; the 19 um one stands
upright right of the rows. The MIM caps stand by their columns above the pfets and under the
nfets, each top plate down in met4 to its track. A net that both rows reach on the abort's path
(TD, TDB, PREB, ABORTB, RSTRB, YB) and the fast path (QENB), and a few weakly held outputs
(TWDB, QWDB, QWA, QON), run on two tracks, one by each row, joined by one met2 link (SPLIT): one
crossing of the channel in place of one a device. The 14 um HOLD pfet is drawn as four 3.5 um
devices and the 4 um Y pfet as two 2 um ones, in parallel (LVS merges them), so that the pfet row
is 4 um high. Port labels stay where the channel's top is routed to them (PORT_X) but for PRE,
RSTR, RSTRB, QOUT and QEN, 1.8-4.05 um right of their former x on the same tracks. WAKE's NOR
has a column of its own (XMWKA, XMWKB) right of WAKE's first devices; the columns right of it,
their labels and the top's routes to them (layout/lq_channel.py) stand 1.58 um further right.

DR14 (no 1.8 V device sees more than VDD + 100 mV) sets the order of the tracks and where a
gate's pfet and nfet stand apart (COLS, TRACK_NETS). The channel's stress bench, run with this
block's extraction in place of its schematic, read 211 mV at ss_rclow with every gate in one
column and the tracks packed for span alone (ABORTB 0.21 V over VDD as Q rose: 3.5 fF between
their drops), and 117.5 / 104.6 / 102.7 / 107.9 / 107.4 mV at tt / ss_cold / ff_hot / ss_rclow /
ff_rchigh with one track a net (CI run of commit 9db926f). As drawn here: 88.8 / 97.4 / 96.5 /
98.1 / 96.8 mV (stress bench runs in the worktree at 2026-12-25 14:52-15:09 UTC), the worst at
this block's REQ (tt, as RSTRB rises in an abort) and RSTB (ss_cold, as RST falls in an abort),
at lq_driver's PUOFF at ff_hot and ff_rchigh (here ABORTB, 90.9 / 90.3 mV) and lq_holdoff's a1 at
ss_rclow (here SETB, 97.6 mV). The
quench of a photon in the reset's fall: 3.76 / 3.68 ns at ss_cold / ss_rclow, 3.0 V (quench bench
runs in the worktree at 2026-12-25 15:03 UTC; 4.10 / 4.04 ns with one track a net); the hold-off
at code 0: +28.2 % at ss_cold, 70 C and -28.9 % at ff_hot, 0 C (holdoff bench runs at 14:55
UTC). docs/failures.md holds the steps.
"""
from channel import *  # noqa: F401,F403 (the device functions; run through channel.py)
from lq_oneshot import rows_caps_rails, res_col, tracks_and_checks
from lq_bias import res_serp

P, N = "pfet_01v8", "nfet_01v8"
# devices: name -> (kind, w, l, first stripe's net, second's, gate). A series device's first
# stripe is its stack node (except in the fast path), so the stack node's drop and the gate drop of
# the device under or over it share x: there, the nfet's net has the lower track.
DEV = {
    # 7 ns bound of the wake reset (TWD)
    "XMTAP": (P, 1, 0.25, "VDD", "TWA", "WRSTB"), "XMTAN": (N, 0.5, 0.15, "VSS", "TWA", "WRSTB"),
    "XMTD": (N, 1, 0.15, "VSS", "TWN", "WRSTB"),
    "XMTCP": (P, 0.5, 0.25, "VDD", "TWDBP", "TWN"), "XMTCN": (N, 0.5, 0.15, "VSS", "TWDBN", "TWN"),
    "XMTEP": (P, 0.5, 0.25, "VDD", "TWD", "TWDBP"), "XMTEN": (N, 0.5, 0.15, "VSS", "TWD", "TWDBN"),
    # bias-settle timer and its three inverters
    "XMSDP": (P, 1, 0.25, "VDD", "SDRV", "PD"), "XMSDN": (N, 1, 0.15, "VSS", "SDRV", "PD"),
    "XMSR": (N, 1, 0.15, "VSS", "SN", "PD"),
    "XMSFB": (P, 0.42, 1, "VDD", "SN", "sb1"),
    "XMS1P": (P, 1, 0.25, "VDD", "sb1", "SN"), "XMS1N": (N, 0.5, 0.15, "VSS", "sb1", "SN"),
    "XMS2P": (P, 1, 0.25, "VDD", "sb2", "sb1"), "XMS2N": (N, 0.5, 0.15, "VSS", "sb2", "sb1"),
    "XMS3P": (P, 2, 0.25, "VDD", "SETB", "sb2"), "XMS3N": (N, 1, 0.15, "VSS", "SETB", "sb2"),
    "XMPBP": (P, 1, 0.25, "VDD", "PDB", "PD"), "XMPBN": (N, 1, 0.15, "VSS", "PDB", "PD"),
    # HOLDB = NOR(PD, SETB), HOLD
    "XMHAP1": (P, 2, 0.25, "VDD", "ha1", "PD"), "XMHAN1": (N, 0.5, 0.15, "VSS", "HOLDB", "PD"),
    "XMHAP2": (P, 2, 0.25, "ha1", "HOLDB", "SETB"),
    "XMHAN2": (N, 0.5, 0.15, "VSS", "HOLDB", "SETB"),
    "XMHIP": (P, 2, 0.25, "VDD", "HOLD", "HOLDB"), "XMHIN": (N, 1, 0.15, "VSS", "HOLD", "HOLDB"),
    # WRST = NOR(SETB, WDONE, PD), WRSTB
    "XMWRP2": (P, 3, 0.25, "VDD", "wr1", "WDONE"),
    "XMWRN2": (N, 1.5, 0.15, "VSS", "WRST", "WDONE"),
    "XMWRP3": (P, 3, 0.25, "wr1", "wr2", "PD"), "XMWRN3": (N, 0.5, 0.15, "VSS", "WRST", "PD"),
    "XMWRP1": (P, 3, 0.25, "wr2", "WRST", "SETB"),
    "XMWRN1": (N, 0.5, 0.15, "VSS", "WRST", "SETB"),
    "XMWBP": (P, 2, 0.25, "VDD", "WRSTB", "WRST"), "XMWBN": (N, 1, 0.15, "VSS", "WRSTB", "WRST"),
    # ENDB = NOR(ABORT, QWD, TWD), SETW = NOR(WRSTB, ENDB)
    "XMEDP2": (P, 2, 0.25, "ed1", "ENDB", "TWD"), "XMEDN2": (N, 0.5, 0.15, "VSS", "ENDB", "TWD"),
    "XMEDP1": (P, 2, 0.25, "ed0", "ed1", "QWD"), "XMEDN1": (N, 0.5, 0.15, "VSS", "ENDB", "QWD"),
    "XMEDP0": (P, 2, 0.25, "VDD", "ed0", "ABORT"),
    "XMEDN3": (N, 0.5, 0.15, "VSS", "ENDB", "ABORT"),
    "XMSWP2": (P, 2, 0.25, "sw1", "SETW", "ENDB"), "XMSWN2": (N, 0.5, 0.15, "VSS", "SETW", "ENDB"),
    "XMSWP1": (P, 2, 0.25, "VDD", "sw1", "WRSTB"),
    "XMSWN1": (N, 0.5, 0.15, "VSS", "SETW", "WRSTB"),
    # WDONE latch and WAKE
    "XMDAP1": (P, 2, 0.25, "VDD", "da1", "SETW"),
    "XMDAN1": (N, 0.5, 0.15, "VSS", "WDONEN", "SETW"),
    "XMDAP2": (P, 2, 0.25, "da1", "WDONEN", "WDONE"),
    "XMDAN2": (N, 0.5, 0.15, "VSS", "WDONEN", "WDONE"),
    "XMDBP2": (P, 2, 0.25, "db1", "WDONE", "WDONEN"),
    "XMDBN2": (N, 0.5, 0.15, "VSS", "WDONE", "WDONEN"),
    "XMDBP1": (P, 2, 0.25, "VDD", "db1", "PD"), "XMDBN1": (N, 0.5, 0.15, "VSS", "WDONE", "PD"),
    "XMWKP": (P, 2, 0.25, "VDD", "wk1", "WDONE"), "XMWKN": (N, 4, 0.15, "VSS", "WAKE", "WDONE"),
    "XMWKA": (P, 2, 0.25, "wk1", "WAKE", "ABORT"), "XMWKB": (N, 2, 0.15, "VSS", "WAKE", "ABORT"),
    # RSTB; REQB = OAI21, REQ
    "XMRBP": (P, 1, 0.25, "VDD", "RSTB", "RST"), "XMRBN": (N, 1.5, 0.15, "VSS", "RSTB", "RST"),
    "XMRRP1": (P, 2, 0.25, "VDD", "rr2", "RST"), "XMRRN1": (N, 2, 0.15, "VSS", "rr1", "RST"),
    "XMRRP2": (P, 2, 0.25, "rr2", "REQB", "WRST"), "XMRRN2": (N, 2, 0.15, "VSS", "rr1", "WRST"),
    "XMRRP3": (P, 1, 0.25, "VDD", "REQB", "PDB"), "XMRRN3": (N, 2, 0.15, "rr1", "REQB", "PDB"),
    "XMRQP": (P, 2, 0.25, "VDD", "REQ", "REQB"), "XMRQN": (N, 2, 0.15, "VSS", "REQ", "REQB"),
    # TD latch
    "XMTIP1": (P, 1, 0.25, "VDD", "TDBP", "REQ"), "XMTIN1": (N, 2, 0.15, "VSS", "ti1", "REQ"),
    "XMTIK": (P, 0.42, 0.25, "VDD", "ti1", "REQ"),
    "XMTIP2": (P, 1, 0.25, "VDD", "ti2", "RLOW"), "XMTIN2": (N, 2, 0.15, "ti1", "TDBN", "RLOW"),
    "XMTIP3": (P, 1, 0.25, "ti2", "TDBP", "TDP"), "XMTIN3": (N, 1, 0.15, "ti1", "TDBN", "TDN"),
    "XMTTP": (P, 3, 0.25, "VDD", "TDP", "TDBP"), "XMTTN": (N, 1, 0.15, "VSS", "TDN", "TDBN"),
    # PREB = NAND3(PUOFF, TDB, REQ), PRE
    "XMPRP3": (P, 1, 0.25, "VDD", "PREBP", "REQ"), "XMPRN3": (N, 1, 0.15, "VSS", "pr2", "REQ"),
    "XMPRP2": (P, 2, 0.25, "VDD", "PREBP", "TDBP"), "XMPRN2": (N, 1, 0.15, "pr2", "pr1", "TDBN"),
    "XMPRP1": (P, 1, 0.25, "VDD", "PREBP", "PUOFF"),
    "XMPRN1": (N, 1, 0.15, "pr1", "PREBN", "PUOFF"),
    "XMPOP": (P, 2, 0.25, "VDD", "PRE", "PREBP"), "XMPON": (N, 2, 0.15, "VSS", "PRE", "PREBN"),
    # ABORTB = NAND(Q, TD), ABORT
    "XMABK": (P, 0.42, 0.25, "VDD", "ab1", "TDP"), "XMABN2": (N, 4, 0.15, "VSS", "ab1", "TDN"),
    "XMABP2": (P, 1, 0.25, "VDD", "ABORTBP", "TDP"),
    "XMABP1": (P, 1, 0.25, "VDD", "ABORTBP", "Q"), "XMABN1": (N, 2, 0.15, "ab1", "ABORTBN", "Q"),
    "XMAOP": (P, 3, 0.25, "VDD", "ABORT", "ABORTBP"),
    "XMAON": (N, 2, 0.15, "VSS", "ABORT", "ABORTBN"),
    # RSTRB = NAND(REQ, ABORTB), RSTR
    "XMRSK": (P, 2, 0.25, "VDD", "rs1", "ABORTBP"), "XMRSN2": (N, 2, 0.15, "VSS", "rs1", "ABORTBN"),
    "XMRSP1": (P, 3, 0.15, "VDD", "RSTRBP", "ABORTBP"),
    "XMRSP2": (P, 2, 0.15, "VDD", "RSTRBP", "REQ"), "XMRSN1": (N, 2, 0.15, "rs1", "RSTRBN", "REQ"),
    "XMRSP": (P, 2, 0.25, "VDD", "RSTR", "RSTRBP"), "XMRSN": (N, 2, 0.15, "VSS", "RSTR", "RSTRBN"),
    # YB = AOI21 (RSTB and WRSTB, or TD), Y
    "XMYP1": (P, 4, 0.25, "VDD", "ya2", "TDP"), "XMYN3": (N, 3, 0.15, "VSS", "YBN", "TDN"),
    "XMYP2": (P, 2, 0.25, "ya2", "YBP", "RSTB"), "XMYN1": (N, 1, 0.15, "ya1", "YBN", "RSTB"),
    "XMYP3": (P, 1, 0.25, "ya2", "YBP", "WRSTB"), "XMYN2": (N, 1, 0.15, "VSS", "ya1", "WRSTB"),
    "XMYIP": (P, 3, 0.25, "VDD", "Y", "YBP"), "XMYIN": (N, 2, 0.15, "VSS", "Y", "YBN"),
    # QON = NAND3(Q, RSTB, WDONE), QOUT
    "XMONP3": (P, 1, 0.25, "VDD", "QONP", "WDONE"), "XMONN3": (N, 2, 0.15, "VSS", "on2", "WDONE"),
    "XMONP2": (P, 1, 0.25, "VDD", "QONP", "RSTB"), "XMONN2": (N, 2, 0.15, "on2", "on1", "RSTB"),
    "XMONP1": (P, 1, 0.25, "VDD", "QONP", "Q"), "XMONN1": (N, 2, 0.15, "on1", "QONN", "Q"),
    "XMOUP": (P, 4, 0.25, "VDD", "QOUT", "QONP"), "XMOUN": (N, 2, 0.15, "VSS", "QOUT", "QONN"),
    # the fast path: QENB = not ((Q and Y) or HOLD), QEN. XMQNP4 (14 um) as four, XMQNP2 (4 um)
    # as two devices in parallel. QENB is one net on two tracks: QENBN (its nfets' drains, QEN's
    # nfet gate) by the nfets and QENBP (its pfets' drains, QEN's pfet gate) by the pfets, joined
    # by one met2 link; seven drops across the channel gave QENB 14 fF of wiring and the row
    # 0.167 ns at ss_cold. QENB is the series devices' first stripe, so that Q's gate drop has
    # the stack node beside it and not QENB (3.2 fF from Q to QENB on the first drawing)
    "XMQNP4a": (P, 3.5, 0.25, "VDD", "qe3", "HOLD"),
    "XMQNP4b": (P, 3.5, 0.25, "VDD", "qe3", "HOLD"),
    "XMQNP4c": (P, 3.5, 0.25, "VDD", "qe3", "HOLD"),
    "XMQNP4d": (P, 3.5, 0.25, "VDD", "qe3", "HOLD"),
    "XMQNN4": (N, 2, 0.15, "VSS", "QENBN", "HOLD"),
    "XMQNP2a": (P, 2, 0.25, "QENBP", "qe3", "Y"), "XMQNN2": (N, 4, 0.15, "VSS", "qe1", "Y"),
    "XMQNP2b": (P, 2, 0.25, "QENBP", "qe3", "Y"),
    "XMQNP1": (P, 3, 0.25, "QENBP", "qe3", "Q"), "XMQNN1": (N, 4, 0.15, "QENBN", "qe1", "Q"),
    "XMQIP": (P, 4, 0.15, "VDD", "QEN", "QENBP"), "XMQIN": (N, 2, 0.15, "VSS", "QEN", "QENBN"),
    # 1.6 ns timer of the wake reset's end (QWD)
    "XMQAP1": (P, 2, 0.25, "VDD", "qw1", "WRSTB"),
    "XMQAN2": (N, 0.5, 0.15, "VSS", "QWAN", "WRSTB"),
    "XMQAP2": (P, 2, 0.25, "qw1", "QWAP", "Q"), "XMQAN1": (N, 0.5, 0.15, "VSS", "QWAN", "Q"),
    "XMQBP": (P, 0.5, 0.25, "VDD", "QWAB", "QWAP"), "XMQBN": (N, 0.5, 0.15, "VSS", "QWAB", "QWAN"),
    "XMQD": (N, 1, 0.15, "VSS", "QWN", "QWAB"),
    "XMQCP": (P, 1, 0.25, "VDD", "QWDBP", "QWN"), "XMQCN": (N, 0.5, 0.15, "VSS", "QWDBN", "QWN"),
    "XMQEP": (P, 0.5, 0.25, "VDD", "QWD", "QWDBP"), "XMQEN": (N, 0.5, 0.15, "VSS", "QWD", "QWDBN"),
}
# columns left to right: (pfet, nfet); each gate's devices in a line. A pfet stands over the
# nfet of its gate where their drops stay short or apart; a gate whose input and output lie on
# tracks at the two ends of the channel (TRACK_NETS) has its pfet and its nfet in columns of their
# own, as in one column the pfet's long drop of one net runs beside the nfet's long drop of the
# other. The keepers XMTIK and XMABK stand over the nfet of their stack node and gate; XMRSK
# before its nfet, so that its long ABORTB gate drop is 1.7 um from the nfet's long rs1 drop.
# SP, an empty column, puts 1.2 um in place of 0.74 um between a drain drop and the next
# column's gate drop where one net is slow and the other moves at each reset (WAKE / RST, TD /
# REQ, PRE / TD, RSTR / TD, Y / WDONE, TWD / PD; two for ABORT / ABORTB), and gives QENB's link
# and QEN's inverter room. A net's name in place of a column: the empty column of that net's
# link (SPLIT, below), placed within the net's devices and away from the long drops of its own
# gate's other nets (RSTRB's with an SP before REQ's long gate drop of XMRSN1).
SP = (None, None)
COLS = [
    ("XMTAP", "XMTAN"), (None, "XMTD"), ("XMTCP", "XMTCN"), "TWDB", ("XMTEP", "XMTEN"), SP,
    ("XMSDP", "XMSDN"), (None, "XMSR"), ("XMSFB", None), ("XMS1P", "XMS1N"), ("XMS2P", "XMS2N"),
    ("XMS3P", "XMS3N"), ("XMPBP", "XMPBN"),
    ("XMHAP1", None), (None, "XMHAN1"), ("XMHAP2", None), (None, "XMHAN2"), ("XMHIP", "XMHIN"),
    ("XMWRP2", "XMWRN2"), ("XMWRP3", "XMWRN3"), ("XMWRP1", "XMWRN1"), ("XMWBP", "XMWBN"),
    ("XMEDP2", "XMEDN2"), ("XMEDP1", "XMEDN1"), ("XMEDP0", "XMEDN3"),
    ("XMSWP2", "XMSWN2"), ("XMSWP1", "XMSWN1"),
    ("XMDAP1", "XMDAN1"), ("XMDAP2", "XMDAN2"), ("XMDBP2", "XMDBN2"), ("XMDBP1", "XMDBN1"),
    ("XMWKP", "XMWKN"), ("XMWKA", "XMWKB"), SP,
    ("XMRBP", None), (None, "XMRBN"), ("XMRRP1", "XMRRN1"), ("XMRRP2", "XMRRN2"),
    ("XMRRP3", "XMRRN3"), ("XMRQP", "XMRQN"),
    ("XMTIK", None), ("XMTIP1", "XMTIN1"), ("XMTIP2", "XMTIN2"), ("XMTIP3", None), "TDB",
    (None, "XMTIN3"), ("XMTTP", None), (None, "XMTTN"), "TD", SP,
    ("XMPRP3", "XMPRN3"), ("XMPRP2", "XMPRN2"), ("XMPRP1", None), (None, "XMPRN1"), "PREB",
    ("XMPOP", "XMPON"), SP,
    ("XMABK", "XMABN2"), ("XMABP2", None), (None, "XMABN1"), ("XMABP1", None), "ABORTB",
    ("XMAOP", None), (None, "XMAON"), SP, SP,
    ("XMRSK", None), (None, "XMRSN2"), ("XMRSP1", None), "RSTRB", SP, ("XMRSP2", "XMRSN1"),
    ("XMRSP", "XMRSN"), SP,
    ("XMYP1", "XMYN3"), ("XMYP2", "XMYN1"), ("XMYP3", "XMYN2"), "YB", ("XMYIP", "XMYIN"), SP,
    ("XMONP3", "XMONN3"), ("XMONP2", None), (None, "XMONN2"), (None, "XMONN1"),
    ("XMONP1", None), "QON", ("XMOUP", "XMOUN"),
    # the fast path in adjacent columns: the HOLD pfets, QENB's link, the Y and Q devices,
    # QEN's inverter; then the 1.6 ns timer, whose first gate is Q's
    ("XMQNP4a", None), ("XMQNP4b", None), ("XMQNP4c", None), ("XMQNP4d", None), "QENB",
    ("XMQNP2a", "XMQNN4"), ("XMQNP2b", "XMQNN2"), ("XMQNP1", "XMQNN1"), ("XMQIP", "XMQIN"), SP,
    ("XMQAP1", "XMQAN2"), (None, "XMQAN1"), ("XMQAP2", None), "QWA", ("XMQBP", None), (None, "XMQBN"),
    (None, "XMQD"), ("XMQCP", "XMQCN"), "QWDB", ("XMQEP", "XMQEN"),
]
# a net's name in COLS: the empty column of its link (SPLIT)
LINK_COL = {col: k for k, col in enumerate(COLS) if isinstance(col, str)}
COLS = [SP if isinstance(col, str) else col for col in COLS]
COL = {d: k for k, col in enumerate(COLS) for d in col if d}
# MIM caps: name, side um, top plate net, the device whose column it stands by, above the pfets
# (True) or under the nfets; each row in the order of its columns. A cap above and one below
# must not share x where the lower cap's track lies above the upper cap's (their met4 drops would
# meet: XCDD, by the WDONE latch, met XCTI's ti1 drop, so it stands right of XCPR).
CAPS = [("XCHA", 3, "ha1", "XMHAP1", True), ("XCWR", 4, "WRST", "XMWRP3", True),
        ("XCED", 4, "ed1", "XMEDP1", True), ("XCDN", 4, "WDONEN", "XMDAP2", True),
        ("XCTI", 3, "ti1", "XMTIP1", True), ("XCTD", 3, "TDP", "XMTTP", True),
        ("XCAB", 3, "ab1", "XMABK", True), ("XCRS", 3, "rs1", "XMRSK", True),
        ("XCYB", 3, "YBP", "XMYP2", True), ("XCQB", 3, "QWAB", "XMQBP", True),
        ("XCTW", 9.15, "TWN", "XMTAP", False), ("XCS", 17.3, "SN", "XMSR", False),
        ("XCPB", 4, "PDB", "XMHAP2", False), ("XCEB", 4, "ENDB", "XMEDP2", False),
        ("XCPR", 3, "PRE", "XMPOP", False), ("XCDD", 3, "WDONE", "XMYP1", False),
        ("XCON", 4, "on2", "XMONP3", False), ("XCQW", 4.5, "QWN", "XMQD", False)]
# SPLIT: a net whose pfets and nfets both reach it has a track by each row, NETP among the top
# tracks (its pfets' drops) and NETN among the bottom ones (its nfets' drops), joined by one met2
# link across the channel in its own empty column: one crossing of the 20 um channel in place of
# one a device. Every net of the abort's path so (TDB, TD, PREB, ABORTB, RSTRB, YB; QENB before
# them), and the weakly held timer and gate outputs whose long drops ran beside their own gate's
# inputs (TWDB, QWDB, QWA, QON). The ports of a split net are labelled on the part by the nfets.
# channel tracks, 0 next to the nfets (packed from the x spans that SPANS=1 prints, nets on one
# track 0.7 um apart; None: a track left empty). Rules: where an nfet's drop and a pfet's drop of
# two nets share x, the nfet's net is lower. The stack nodes of nfets alone at the bottom, of
# pfets alone at the top. A gate's input and output at the two ends where the output moved past a
# rail in the drawn block's stress bench, so that each device's gate or drain drop is short: Q at
# the top, the outputs it drives at the bottom; SETB / HOLDB, RST / RSTB, ABORT and rs1, QWA /
# QWAB. No slow net of high impedance (stack nodes, PDB, WDONE, WAKE, TD, TWD, QWD, SN and the MIM
# caps' nets) and no fast net (Q, QEN, QENB, RSTR, RSTRB, ABORT, ABORTB) on a track next to
# another kind's over more than 2.5 um (DR14); Q an empty track on each side over its span; QWD
# between static PDB and an empty track (beside WDONE, 7 fF, WDONE's rise at the wake's end
# kicked the weakly held QWD to VDD + 0.107 V at ff_hot). The split nets' parts by the rows apart
# from their complements (TDN two tracks from TDBN, TDP four from TDBP).
TRACK_NETS = [
    ["QENBN", "ABORTBN", "on2", "QWAN", "PUOFF", "pr2", "ti1", "rr1", "ya1", "SDRV", "sb1",
     "SETB", "ENDB", "PRE", "RSTR", "QOUT"],  # 0
    ["QONN", "pr1", "TWDBN", "sb2", "SETW", "WAKE", "RST", "RSTRBN", "QEN", "QWDBN", "RLOW"],  # 1
    ["TDBN", "PREBN", "YBN", "ab1", "qe1", "on1", "SN", "WRST", "QWN"],  # 2
    ["TWD", "WDONEN", "Y"],  # 3
    ["TWA", "TDN"],  # 4
    ["PD"],  # 5
    ["TWN", "HOLD"],  # 6
    None,  # 7
    ["WRSTB"],  # 8
    None,  # 9
    ["WDONE"],  # 10
    ["PDB"],  # 11
    ["QWD"],  # 12
    ["REQB"],  # 13
    ["RSTB", "HOLDB"],  # 14
    None,  # 15
    ["rs1", "ABORT"],  # 16
    None,  # 17
    ["qw1", "QWAB", "ti2", "ha1", "wr1"],  # 18
    ["wr2", "ed0", "wk1"],  # 19
    ["ed1", "RSTRBP"],  # 20
    ["sw1", "da1", "db1", "rr2", "PREBP", "YBP"],  # 21
    ["TDBP", "ABORTBP", "ya2"],  # 22
    None,  # 23
    ["Q"],  # 24
    None,  # 25
    ["TDP", "qe3"],  # 26
    None,  # 27
    ["QENBP", "REQ", "TWDBP", "QONP", "QWAP", "QWDBP"],  # 28
]
TRACK = {n: k for k, nets in enumerate(TRACK_NETS) if nets for n in nets}
# XMTAP's WRSTB gate drop 1 um left of its source stripe, away from its TWA drain drop: 0.54 um
# apart, side by side over 15 um (2.5 fF; 1.7 fF so), WRSTB's fall at the wake reset's start drew
# the weakly held TWA to -0.100 V (stress bench, ss_rclow)
GATE_LEFT = {"XMTAP": 1000}
# port -> its track's net (QENB and RSTRB: the part by the nfets)
PORTS = {"Q": "Q", "RST": "RST", "PD": "PD", "PUOFF": "PUOFF", "RLOW": "RLOW", "QEN": "QEN",
         "QENB": "QENBN", "RSTR": "RSTR", "RSTRB": "RSTRBN", "QOUT": "QOUT", "WAKE": "WAKE",
         "ABORT": "ABORT", "PRE": "PRE"}
# labels at the x the channel's top is routed to (the x they had before the tracks were split,
# 1.58 um further right for those right of WAKE's NOR), each on its own track; the others at their
# track's right end
PORT_X = {"Q": 114280, "RST": 46235, "PD": 39185, "PUOFF": 66790, "RLOW": 55300, "QENB": 109205,
          "WAKE": 41355, "ABORT": 76155, "VSS": 61455, "VDD": 61030}
# XRS (398 um) in sixteen legs and XRTW (49 um) in two, 1.2 um apart, so that neither stands
# taller than the caps above the rows. Magic extracts each bend as its pitch (lq_bias), so the
# legs are (398 - 15 x 1.2) / 16 = 23.75 um and (49 - 1.2) / 2 = 23.9 um.
SERP = [("XRS", -27000, 23.75, 16, "SDRV", "SN"), ("XRTW", -5000, 23.9, 2, "TWA", "TWN")]


def serp(c, x, leg, n, lo, hi, ty, pins):
    """A res_high_po of 0.35 um in n legs from x, its body 2 um over hi's track; its two heads
    (below the first and the last leg) drop in met2 to the tracks of lo and hi."""
    h0, h1 = res_serp(c, x, ty[hi] + 2000, 0.35, leg, 1200, n)
    for h, net in ((h0, lo), (h1, hi)):
        hx, hy = (h[0] + h[2]) // 2, (h[1] + h[3]) // 2
        via1_at(c, hx, hy)
        c.rect(M2, hx - 130, min(hy, ty[net]), hx + 130, max(hy, ty[net]))
        via2_pin(c, hx, ty[net])
        pins.append((net, hx))


def draw_lq_control(ly):
    c = Cell(ly, "lq_control")
    caps = [(n, w, net, COL[d], up) for (n, w, net, d, up) in CAPS]
    placed, drops, xend, ty, colx, pins, vss, vdd, ybot = rows_caps_rails(c, DEV, COLS, TRACK, caps,
                                                                              gate_left=GATE_LEFT)
    res_col(c, [("XRQW", 0.35, 19, "QWAN", "QWN")], xend + 1500, ty, pins)
    for (name, x, leg, n, lo, hi) in SERP:
        serp(c, x, leg, n, lo, hi, ty, pins)
    # SPLIT: each net on two tracks joined by one met2 link in its empty column (QENB's left of
    # XMQNP2a: seven drops across the channel cost QENB 14 fF)
    for net, k in LINK_COL.items():
        x, yn, yp = colx[k], ty[net + "N"], ty[net + "P"]
        for y in (yn, yp):
            via2_pin(c, x, y)
        pins.append((net + "P", x))
        c.rect(M2, x - 130, yn, x + 130, yp)
        drops.append((net + "N", x, yn, yp))
    span = tracks_and_checks(c, drops, pins, ty)
    for port, net in PORTS.items():
        x = PORT_X.get(port, span[net][1])
        if not span[net][0] - 100 <= x <= span[net][1] + 100:
            sys.exit("lq_control.py: port %s at x %d is off its track" % (port, x))
        c.label(M3, x, ty[net], port)
    for rail, name in ((vss, "VSS"), (vdd, "VDD")):
        x = PORT_X[name]
        if not rail[0] + 100 <= x <= rail[2] - 100:
            sys.exit("lq_control.py: port %s at x %d is off its rail" % (name, x))
        c.label(M1, x, (rail[1] + rail[3]) // 2, name)
    return c
