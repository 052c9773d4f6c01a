// amidcoc behavioural model: the stage's analog core as the decoder drives it
//
// The model keeps the circuit's topology and replaces each amplifier by its equation:
//   - the main strings, the Rd strings, the tap, injection and shunt switches are conductances,
//     so the gain of each code, G_k = Rb_k/Ra_k, comes from the strings seen at the input pins;
//   - the OTA is a single-pole amplifier whose target is limited to its output swing:
//     d(vod)/dt = SR tanh(wp (Vmax tanh(A0 vid / Vmax) - vod) / SR), which is
//     vod + (1/wp) d(vod)/dt = A0 vid for small signals. Its slope is at most wp times the distance
//     to the limited target, about 2 pi fp Vmax (tens of mV/us), well below SR: the model slews far
//     more slowly than the transistors, and its large steps build up over microseconds;
//   - the DCOC loop is the chain Rc from each output to X, C0 from A2's output of the other sign
//     to X, and A2 as a static gain with its output swing, va = Vsw tanh(A2 (vx - vos2) / Vsw),
//     so X sees (1 + A2) C0 and the corner is Rb/(2 pi C0 Rc Rd) A2/(1 + A2);
//   - the chain is four RC sections: its gate capacitance, spread along Rc, adds a pole near
//     6/(2 pi Rc C_chain) to the loop, which lowers the low range's corner by about 10%;
//   - the residual output offset is A2's input offset vos2, plus the OTA's offset over 1 + L0;
//   - the input-referred noise density en is a white source in series with INP.
// It is continuous-time only (no cross, timer, transition, idtmod or absdelay).
// The defaults are the design's nominal values at typical (cell comments and the README's results);
// the model bench replaces them with block figures at each corner.

`include "constants.vams"
`include "disciplines.vams"

module amidcoc_model(VDD, VSS, INP, INN, OUTP, OUTN, T0, T1, T2, T3, T4, T5, S0, S1, S2, S3, S4, HI, SETTLE);
    inout VDD, VSS, INP, INN, OUTP, OUTN;
    input T0, T1, T2, T3, T4, T5, S0, S1, S2, S3, S4, HI, SETTLE;
    electrical VDD, VSS, INP, INN, OUTP, OUTN;
    electrical T0, T1, T2, T3, T4, T5, S0, S1, S2, S3, S4, HI, SETTLE;
    // inner nodes: the tap nodes, the OTA inputs, the Rd strings' taps, X, A2's outputs
    electrical INPN, TP0, TP1, TP2, TP3, TP4, TP5, TN0, TN1, TN2, TN3, TN4, TN5, AIP, AIN;
    electrical DP0, DP1, DP2, DP3, DP4, DP5, DN0, DN1, DN2, DN3, DN4, DN5, XP, XN, AOP, AON;
    // the chains' inner nodes, four sections a side
    electrical CP1, CP2, CP3, CN1, CN2, CN3;
    // state of the OTA's differential output, and the noise node (1 V per V)
    electrical VOD, NZ;

    // main string segments, input pin to tap 5, tap 5 to tap 4, ... tap 0 to the output (Ohm)
    parameter real rs5 = 980.9 from (0:inf);
    parameter real rs4 = 918.3 from (0:inf);
    parameter real rs3 = 1678.9 from (0:inf);
    parameter real rs2 = 2846.2 from (0:inf);
    parameter real rs1 = 4259.2 from (0:inf);
    parameter real rs0 = 5316.5 from (0:inf);
    parameter real rsf = 16000 from (0:inf);
    // Rd string segments, A2's output to tap 0, then tap 0 to 1, ... tap 4 to 5 (Ohm)
    parameter real rdf = 15824.6 from (0:inf);
    parameter real rd0 = 5316.5 from (0:inf);
    parameter real rd1 = 4259.2 from (0:inf);
    parameter real rd2 = 2846.2 from (0:inf);
    parameter real rd3 = 1678.9 from (0:inf);
    parameter real rd4 = 918.3 from (0:inf);
    // differential shunts, with their switches (Ohm)
    parameter real rsh0 = 1643.4 from (0:inf);
    parameter real rsh1 = 2302.4 from (0:inf);
    parameter real rsh2 = 3075.8 from (0:inf);
    parameter real rsh3 = 4325.0 from (0:inf);
    parameter real rsh4 = 7889.4 from (0:inf);
    // switches: on resistance of a tap and an injection switch, off conductance of every switch
    parameter real ron_tap = 220 from (0:inf);
    parameter real ron_rd = 175 from (0:inf);
    parameter real goff = 1e-12 from [0:inf);
    // OTA: DC gain (V/V), dominant pole (Hz), input offset (V), headroom from each rail (V)
    parameter real a0 = 19400 from (0:inf);
    parameter real fp = 7.1e3 from (0:inf);
    parameter real vos1 = 0;
    parameter real vhead = 0.15 from [0:inf);
    // bound on the slope of the differential output (V/s): an estimate of the first stage's half
    // tail into its Miller capacitor, not a simulated figure; the pole binds first (above)
    parameter real sr = 50e6 from (0:inf);
    // DCOC loop: chain resistance a side in the low and high range and in the settle mode (Ohm),
    // C0 a side (F), A2's gain (V/V), its differential output swing (V) and input offset (V)
    parameter real rc_low = 32.7e6 from (0:inf);
    parameter real rc_high = 3.33e6 from (0:inf);
    parameter real rc_settle = 0.335e6 from (0:inf);
    parameter real c0 = 5e-12 from (0:inf);
    // the low-range chain's own gate and junction capacitance a side, spread along it (F)
    parameter real c_chain = 3.8e-12 from [0:inf);
    parameter real a2 = 4100 from (0:inf);
    parameter real a2_swing = 0.9 from (0:inf);
    parameter real vos2 = 0;
    // input-referred noise density (V/rtHz), supply current (A), width of a logic threshold (V)
    parameter real en = 14e-9 from [0:inf);
    parameter real idd = 0.61e-3 from [0:inf);
    parameter real vlw = 0.02 from (0:inf);

    real vdd, vcm, vth, t0, t1, t2, t3, t4, t5, s0, s1, s2, s3, s4, hi, st;
    real gc, fa, cs, vid, vomax, va;

    analog function real level;
        input v, th, w;
        real v, th, w;
        level = 0.5 * (1 + tanh((v - th) / w));
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        vcm = vdd / 2;
        vth = vdd / 2;
        // decoder lines, 0 or 1
        t0 = level(V(T0, VSS), vth, vlw);
        t1 = level(V(T1, VSS), vth, vlw);
        t2 = level(V(T2, VSS), vth, vlw);
        t3 = level(V(T3, VSS), vth, vlw);
        t4 = level(V(T4, VSS), vth, vlw);
        t5 = level(V(T5, VSS), vth, vlw);
        s0 = level(V(S0, VSS), vth, vlw);
        s1 = level(V(S1, VSS), vth, vlw);
        s2 = level(V(S2, VSS), vth, vlw);
        s3 = level(V(S3, VSS), vth, vlw);
        s4 = level(V(S4, VSS), vth, vlw);
        hi = level(V(HI, VSS), vth, vlw);
        st = level(V(SETTLE, VSS), vth, vlw);

        // input noise, referred to the source, in series with INP
        I(NZ, VSS) <+ V(NZ, VSS);
        I(NZ, VSS) <+ white_noise(en * en, "input");
        V(INP, INPN) <+ V(NZ, VSS);

        // main strings, input pins to outputs
        I(INPN, TP5) <+ V(INPN, TP5) / rs5;
        I(TP5, TP4) <+ V(TP5, TP4) / rs4;
        I(TP4, TP3) <+ V(TP4, TP3) / rs3;
        I(TP3, TP2) <+ V(TP3, TP2) / rs2;
        I(TP2, TP1) <+ V(TP2, TP1) / rs1;
        I(TP1, TP0) <+ V(TP1, TP0) / rs0;
        I(TP0, OUTP) <+ V(TP0, OUTP) / rsf;
        I(INN, TN5) <+ V(INN, TN5) / rs5;
        I(TN5, TN4) <+ V(TN5, TN4) / rs4;
        I(TN4, TN3) <+ V(TN4, TN3) / rs3;
        I(TN3, TN2) <+ V(TN3, TN2) / rs2;
        I(TN2, TN1) <+ V(TN2, TN1) / rs1;
        I(TN1, TN0) <+ V(TN1, TN0) / rs0;
        I(TN0, OUTN) <+ V(TN0, OUTN) / rsf;

        // tap switches, tap node to OTA input
        I(TP0, AIP) <+ V(TP0, AIP) * (t0 / ron_tap + goff);
        I(TP1, AIP) <+ V(TP1, AIP) * (t1 / ron_tap + goff);
        I(TP2, AIP) <+ V(TP2, AIP) * (t2 / ron_tap + goff);
        I(TP3, AIP) <+ V(TP3, AIP) * (t3 / ron_tap + goff);
        I(TP4, AIP) <+ V(TP4, AIP) * (t4 / ron_tap + goff);
        I(TP5, AIP) <+ V(TP5, AIP) * (t5 / ron_tap + goff);
        I(TN0, AIN) <+ V(TN0, AIN) * (t0 / ron_tap + goff);
        I(TN1, AIN) <+ V(TN1, AIN) * (t1 / ron_tap + goff);
        I(TN2, AIN) <+ V(TN2, AIN) * (t2 / ron_tap + goff);
        I(TN3, AIN) <+ V(TN3, AIN) * (t3 / ron_tap + goff);
        I(TN4, AIN) <+ V(TN4, AIN) * (t4 / ron_tap + goff);
        I(TN5, AIN) <+ V(TN5, AIN) * (t5 / ron_tap + goff);
        // the OTA's inputs draw no current; goff keeps them defined with every tap off
        I(AIP, VSS) <+ V(AIP, VSS) * goff;
        I(AIN, VSS) <+ V(AIN, VSS) * goff;

        // differential shunts across the OTA's inputs, behind the tap switches, none at 30 dB
        I(AIP, AIN) <+ V(AIP, AIN) * (s0 / rsh0 + s1 / rsh1 + s2 / rsh2 + s3 / rsh3 + s4 / rsh4 + goff);

        // OTA: VIP = AIN, VIM = AIP; tap P drives the inverting input, the P string ends at OUTP
        vid = V(AIN, AIP) + vos1;
        vomax = max(vdd - 2 * vhead, 0.01);
        I(VOD, VSS) <+ ddt(V(VOD, VSS)) - sr * tanh(2 * `M_PI * fp * (vomax * tanh(a0 * vid / vomax) - V(VOD, VSS)) / sr);
        V(OUTP, VSS) <+ vcm + V(VOD, VSS) / 2;
        V(OUTN, VSS) <+ vcm - V(VOD, VSS) / 2;

        // chain: low range (92 units), high range (the last 10), settle bypass (the last one)
        gc = (1 - st) * ((1 - hi) / rc_low + hi / rc_high) + st / rc_settle;
        // the bypassed devices sit at the ends; the active fraction carries its share of c_chain
        fa = 1 / (gc * rc_low);
        cs = c_chain * fa / 4;
        I(OUTP, CP1) <+ V(OUTP, CP1) * 4 * gc;
        I(CP1, CP2) <+ V(CP1, CP2) * 4 * gc;
        I(CP2, CP3) <+ V(CP2, CP3) * 4 * gc;
        I(CP3, XP) <+ V(CP3, XP) * 4 * gc;
        I(OUTN, CN1) <+ V(OUTN, CN1) * 4 * gc;
        I(CN1, CN2) <+ V(CN1, CN2) * 4 * gc;
        I(CN2, CN3) <+ V(CN2, CN3) * 4 * gc;
        I(CN3, XN) <+ V(CN3, XN) * 4 * gc;
        I(CP1, VSS) <+ cs * ddt(V(CP1, VSS));
        I(CP2, VSS) <+ cs * ddt(V(CP2, VSS));
        I(CP3, VSS) <+ cs * ddt(V(CP3, VSS));
        I(XP, VSS) <+ cs / 2 * ddt(V(XP, VSS));
        I(CN1, VSS) <+ cs * ddt(V(CN1, VSS));
        I(CN2, VSS) <+ cs * ddt(V(CN2, VSS));
        I(CN3, VSS) <+ cs * ddt(V(CN3, VSS));
        I(XN, VSS) <+ cs / 2 * ddt(V(XN, VSS));

        // C0 from each A2 output back to the input of the other sign
        I(XP, AON) <+ c0 * ddt(V(XP, AON));
        I(XN, AOP) <+ c0 * ddt(V(XN, AOP));

        // A2: static gain with its output swing
        va = a2_swing * tanh(a2 * (V(XP, XN) - vos2) / a2_swing);
        V(AOP, VSS) <+ vcm + va / 2;
        V(AON, VSS) <+ vcm - va / 2;

        // Rd strings, a copy of Rb, from A2's outputs
        I(AOP, DP0) <+ V(AOP, DP0) / rdf;
        I(DP0, DP1) <+ V(DP0, DP1) / rd0;
        I(DP1, DP2) <+ V(DP1, DP2) / rd1;
        I(DP2, DP3) <+ V(DP2, DP3) / rd2;
        I(DP3, DP4) <+ V(DP3, DP4) / rd3;
        I(DP4, DP5) <+ V(DP4, DP5) / rd4;
        I(AON, DN0) <+ V(AON, DN0) / rdf;
        I(DN0, DN1) <+ V(DN0, DN1) / rd0;
        I(DN1, DN2) <+ V(DN1, DN2) / rd1;
        I(DN2, DN3) <+ V(DN2, DN3) / rd2;
        I(DN3, DN4) <+ V(DN3, DN4) / rd3;
        I(DN4, DN5) <+ V(DN4, DN5) / rd4;
        // injection switches, into the tap nodes on the string side of the tap switches
        I(DP0, TP0) <+ V(DP0, TP0) * (t0 / ron_rd + goff);
        I(DP1, TP1) <+ V(DP1, TP1) * (t1 / ron_rd + goff);
        I(DP2, TP2) <+ V(DP2, TP2) * (t2 / ron_rd + goff);
        I(DP3, TP3) <+ V(DP3, TP3) * (t3 / ron_rd + goff);
        I(DP4, TP4) <+ V(DP4, TP4) * (t4 / ron_rd + goff);
        I(DP5, TP5) <+ V(DP5, TP5) * (t5 / ron_rd + goff);
        I(DN0, TN0) <+ V(DN0, TN0) * (t0 / ron_rd + goff);
        I(DN1, TN1) <+ V(DN1, TN1) * (t1 / ron_rd + goff);
        I(DN2, TN2) <+ V(DN2, TN2) * (t2 / ron_rd + goff);
        I(DN3, TN3) <+ V(DN3, TN3) * (t3 / ron_rd + goff);
        I(DN4, TN4) <+ V(DN4, TN4) * (t4 / ron_rd + goff);
        I(DN5, TN5) <+ V(DN5, TN5) * (t5 / ron_rd + goff);

        // supply
        I(VDD, VSS) <+ idd;
    end
endmodule
