* ----------------------------------------------------------------------------
* osc_prescaler.spice    tank limiter, retimed window gate, divide by eight
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Retiming flop
* ----------------------------------------------------------------------------
* TSPC, rising edge, q is the inverse of d
* While the limiter is off its clock rests high, where y would float, so
* off holds x low and y high and the flop draws no current.
.subckt osc_prescaler_flop d clock q off on vddh vss
XMp1a    vddh     d        n1       vddh  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
XMp1b    n1       clock    x        vddh  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
XMn1     x        d        vss      vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMp2     vddh     clock    y        vddh  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
XMn2a    y        x        n2       vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMn2b    n2       clock    vss      vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMp3     vddh     y        q        vddh  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
XMn3a    q        y        n3       vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMn3b    n3       clock    vss      vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMxoff   x        off      vss      vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMyoff   y        on       vddh     vddh  sg13_lv_pmos  w=0.15u l=0.13u ng=1
.ends osc_prescaler_flop

* ----------------------------------------------------------------------------
* Toggle stages
* ----------------------------------------------------------------------------
* TSPC toggle, q changes on the rising clock. The gated clock always rests
* low, so the first stage keeps only q, which floats while the clock is low.
* Each keeper is a minimum device on the signal in series with a long device
* gated from a rail. The long device sets the keeper's few uA without
* loading the signal, because short-channel devices stay strong even at
* 0.15/1 um (20 uA) and a long gate on the clock line slows its edges.
.subckt osc_prescaler_first clock q qn vddh vss
XMp1a    vddh     q        n1       vddh  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
XMp1b    n1       clock    x        vddh  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
XMn1     x        q        vss      vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMp2     vddh     clock    y        vddh  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
XMn2a    y        x        n2       vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMn2b    n2       clock    vss      vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMp3     vddh     y        q        vddh  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
XMn3a    q        y        n3       vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMn3b    n3       clock    vss      vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMpi     vddh     q        qn       vddh  sg13_lv_pmos  w=0.3u  l=0.13u ng=1  $ drives the next stage's clock
XMni     qn       q        vss      vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1

* keeper on q
XMkqp    kqp      qn       q        vddh  sg13_lv_pmos  w=0.15u l=0.13u ng=1
XMlqp    vddh     vss      kqp      vddh  sg13_lv_pmos  w=0.15u l=1u    ng=1  $ a few uA, a tenth of the drivers
XMkqn    q        qn       kqn      vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMlqn    kqn      vddh     vss      vss   sg13_lv_nmos  w=0.15u l=4u    ng=1  $ about 5 uA
.ends osc_prescaler_first

* The later stages are clocked by the bit below and rest at either level,
* so y and x are kept as well.
.subckt osc_prescaler_toggle clock q qn vddh vss
XMp1a    vddh     q        n1       vddh  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
XMp1b    n1       clock    x        vddh  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
XMn1     x        q        vss      vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMp2     vddh     clock    y        vddh  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
XMn2a    y        x        n2       vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMn2b    n2       clock    vss      vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMp3     vddh     y        q        vddh  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
XMn3a    q        y        n3       vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMn3b    n3       clock    vss      vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMpi     vddh     q        qn       vddh  sg13_lv_pmos  w=0.3u  l=0.13u ng=1  $ drives the next stage's clock
XMni     qn       q        vss      vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1

* keeper on q, for the clock resting low
XMkqp    kqp      qn       q        vddh  sg13_lv_pmos  w=0.15u l=0.13u ng=1
XMlqp    vddh     vss      kqp      vddh  sg13_lv_pmos  w=0.15u l=1u    ng=1
XMkqn    q        qn       kqn      vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMlqn    kqn      vddh     vss      vss   sg13_lv_nmos  w=0.15u l=4u    ng=1

* keeper on y, for the clock resting high
XMkyp    kyp      q        y        vddh  sg13_lv_pmos  w=0.15u l=0.13u ng=1
XMlyp    vddh     vss      kyp      vddh  sg13_lv_pmos  w=0.15u l=1u    ng=1
XMkyn    y        q        kyn      vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMlyn    kyn      vddh     vss      vss   sg13_lv_nmos  w=0.15u l=4u    ng=1

* x floats low while the clock is high and q is low, so it is held low
XMxip    vddh     x        xn       vddh  sg13_lv_pmos  w=0.15u l=0.13u ng=1
XMxin    xn       x        vss      vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMkx     x        xn       kx       vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMlx     kx       vddh     vss      vss   sg13_lv_nmos  w=0.15u l=4u    ng=1
.ends osc_prescaler_toggle

* ----------------------------------------------------------------------------
* Prescaler
* ----------------------------------------------------------------------------
.subckt osc_prescaler tank_p tank_n count_en window div state2 state1 state0 vddh vss

* limiter bias, on only while count_en is high
* A constant-gm loop sets the reference, so the stages keep their gain at
* ss_cold without the current of a resistor reference at ff_hot. The start
* device pulls pbias down until bias rises, and a tank edge before that is
* lost, so count_en must lead the window by a few ns.
XMenp    vddh     count_en enable_n vddh  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
XMenn    enable_n count_en vss      vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMbp1    bias     pbias    vddh     vddh  sg13_lv_pmos  w=1u    l=0.3u  ng=1
XMbp2    pbias    pbias    vddh     vddh  sg13_lv_pmos  w=1u    l=0.3u  ng=1
XMbn1    bias     bias     vss      vss   sg13_lv_nmos  w=1u    l=0.3u  ng=1
XMbn2    pbias    bias     degen    vss   sg13_lv_nmos  w=4u    l=0.3u  ng=1
XRbias   degen    vss      vss      rppd          w=0.5u  l=80u           $ about 2.5 uA at tt, rppd for its small TC
XMboff   bias     enable_n vss      vss   sg13_lv_nmos  w=0.3u  l=0.13u ng=1
XMpoff   pbias    count_en vddh     vddh  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
XMstp    start    enable_n vddh     vddh  sg13_lv_pmos  w=0.15u l=2u    ng=1   $ weak, so XMstn wins once bias is up
XMstn    start    bias     vss      vss   sg13_lv_nmos  w=4u    l=0.3u  ng=1
XMstoff  start    enable_n vss      vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMstart  pbias    start    vss      vss   sg13_lv_nmos  w=0.3u  l=0.13u ng=1

* tank loading trim
* The trim gates invert only while the limiter is off, so the tank sees
* nearly the same capacitance in both states.
XMenb    vddh     enable_n enable   vddh  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
XMenbn   enable   enable_n vss      vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMtrimp  enable   tank_p   enable   vss   sg13_lv_nmos  w=2.6u  l=0.13u ng=1   $ balances on and off at tt and ff_hot
XMtrimn  enable   tank_n   enable   vss   sg13_lv_nmos  w=2.6u  l=0.13u ng=1

* input pair
* The cross-coupled loads cancel part of the diode loads' conductance and
* roughly double the gain. Their ratio stays well under one, so the pair
* never latches.
XMa1     out_n    tank_p   source   vss   sg13_lv_nmos  w=2u    l=0.13u ng=1
XMa2     out_p    tank_n   source   vss   sg13_lv_nmos  w=2u    l=0.13u ng=1
XMl1     out_n    out_n    vddh     vddh  sg13_lv_pmos  w=1u    l=0.13u ng=1
XMl2     out_p    out_p    vddh     vddh  sg13_lv_pmos  w=1u    l=0.13u ng=1
XMx1     out_n    out_p    vddh     vddh  sg13_lv_pmos  w=0.6u  l=0.13u ng=1
XMx2     out_p    out_n    vddh     vddh  sg13_lv_pmos  w=0.6u  l=0.13u ng=1
XMtail   source   bias     vss      vss   sg13_lv_nmos  w=6u    l=0.3u  ng=1   $ six times the reference
XMoff1   out_n    count_en vddh     vddh  sg13_lv_pmos  w=0.15u l=0.13u ng=1
XMoff2   out_p    count_en vddh     vddh  sg13_lv_pmos  w=0.15u l=0.13u ng=1

* clock, two current-loaded NMOS stages and a self-biased inverter
* The pair's outputs drift apart by a few uA at ss_cold, so out_n reaches
* the first stage through a capacitor. Its resistor from drain to gate sets
* the gate at the V_GS of the PMOS load's current, and the second stage, of
* the same current density, sits at the same level. A self-biased inverter
* in their place had a gain below one at 1.5 GHz at ss_cold, where it sits
* near threshold, but it switches cleanly from their swing of several
* hundred mV, so the second stage reaches it through a capacitor as well
* and no offset builds up at any corner. While the limiter is off the loads
* are off, b3 is held at vddh and the clock rests high.
XCc      out_n    in_c              cap_cmim      w=2u    l=2u            $ about 6 fF, five times the stage's gate
XRf      in_c     a1       vss      rhigh         w=0.5u  l=40u           $ about 110 kOhm, 0.7 ns with the capacitor
XMla     a1       pbias    vddh     vddh  sg13_lv_pmos  w=8u    l=0.3u  ng=1   $ eight times the reference, for gain at 1.5 GHz at ss_cold
XMna     a1       in_c     vss      vss   sg13_lv_nmos  w=1u    l=0.13u ng=1
XMlb     a2       pbias    vddh     vddh  sg13_lv_pmos  w=8u    l=0.3u  ng=1
XMnb     a2       a1       vss      vss   sg13_lv_nmos  w=1u    l=0.13u ng=1
XCd      a2       in_d              cap_cmim      w=2u    l=2u
XRd      in_d     b3       vss      rhigh         w=0.5u  l=40u
XM3p     b3       in_d     vddh     vddh  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
XM3n     b3       in_d     f3       vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMf3     f3       count_en vss      vss   sg13_lv_nmos  w=0.5u  l=0.13u ng=1   $ footer, open while off
XMu3     b3       count_en vddh     vddh  sg13_lv_pmos  w=0.15u l=0.13u ng=1
XM4p     b4       b3       vddh     vddh  sg13_lv_pmos  w=0.3u  l=0.13u ng=1
XM4n     b4       b3       vss      vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XM5p     clock    b4       vddh     vddh  sg13_lv_pmos  w=0.6u  l=0.13u ng=1   $ drives both retiming flops and the gate
XM5n     clock    b4       vss      vss   sg13_lv_nmos  w=0.3u  l=0.13u ng=1

* window retiming
XMwp     vddh     window   window_n vddh  sg13_lv_pmos  w=0.45u l=0.13u ng=1
XMwn     window_n window   vss      vss   sg13_lv_nmos  w=0.3u  l=0.13u ng=1
Xsync1  window_n clock    sync1    enable_n count_en vddh  vss  osc_prescaler_flop
Xsync2  sync1    clock    closed   enable_n count_en vddh  vss  osc_prescaler_flop

* gate, open while clock is low and the retimed window high
XMgp1    vddh     closed   gate_mid vddh  sg13_lv_pmos  w=0.45u l=0.13u ng=1
XMgp2    gate_mid clock    gated    vddh  sg13_lv_pmos  w=0.45u l=0.13u ng=1
XMgn1    gated    closed   vss      vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1
XMgn2    gated    clock    vss      vss   sg13_lv_nmos  w=0.15u l=0.13u ng=1

* ripple divider, each stage clocked by the inverse of the bit below
Xbit0   gated    q0       q0n      vddh  vss  osc_prescaler_first
Xbit1   q0n      q1       q1n      vddh  vss  osc_prescaler_toggle
Xbit2   q1n      q2       q2n      vddh  vss  osc_prescaler_toggle

* output drivers
XMo0p    vddh     q0n      state0   vddh  sg13_lv_pmos  w=0.45u l=0.13u ng=1
XMo0n    state0   q0n      vss      vss   sg13_lv_nmos  w=0.3u  l=0.13u ng=1
XMo1p    vddh     q1n      state1   vddh  sg13_lv_pmos  w=0.45u l=0.13u ng=1
XMo1n    state1   q1n      vss      vss   sg13_lv_nmos  w=0.3u  l=0.13u ng=1
XMo2p    vddh     q2n      state2   vddh  sg13_lv_pmos  w=0.45u l=0.13u ng=1
XMo2n    state2   q2n      vss      vss   sg13_lv_nmos  w=0.3u  l=0.13u ng=1
XMo3p    vddh     q2n      div      vddh  sg13_lv_pmos  w=0.45u l=0.13u ng=1
XMo3n    div      q2n      vss      vss   sg13_lv_nmos  w=0.3u  l=0.13u ng=1

.ends osc_prescaler
