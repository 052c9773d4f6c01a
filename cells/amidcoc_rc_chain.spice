* amidcoc triode chain

.subckt amidcoc_rc_chain VSS OUTP OUTN XP XN VGC HI SETTLE

* P chain, OUTP to XP
* 92 units of 0.6u/4u at 335 kOhm each; W sets VGC 0.14 V under VDD at slow_cold, L of 4 um
* keeps the threshold low.
* 92, not 100: the chain's gate capacitance, spread along it, and its gate current lower only
* the low range's corner, which sat at 0.641 (slow_hot) to 1.144 kHz (fast_cold) with 100 units
* under mismatch (CI run of 1c37b7b, 30 samples a corner): 6.8% above the 0.6 kHz floor and 31%
* under the 1.5 kHz ceiling, where the high range kept 15.5% and 17.5%. The 8 units came out of
* the part that the range bypass shorts, so the high range's last 10 units stay as they were.
* Scaled from that run, 90 units would put fast_cold near 1.29 kHz, past 15% under the ceiling
* (1.275 kHz). With 92, 30 samples gave 0.715 to 0.888 kHz at slow_hot and 1.083 to 1.268 kHz at
* fast_cold (the 25 samples whose operating point left the settle pulse off; signoff sim
* signoff/amidcoc.toml hpf_mismatch --samples 30, the draws of this netlist).
XMP1 OUTP VGC P1 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP2 P1 VGC P2 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP3 P2 VGC P3 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP4 P3 VGC P4 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP5 P4 VGC P5 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP6 P5 VGC P6 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP7 P6 VGC P7 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP8 P7 VGC P8 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP9 P8 VGC P9 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP10 P9 VGC P10 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP11 P10 VGC P11 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP12 P11 VGC P12 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP13 P12 VGC P13 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP14 P13 VGC P14 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP15 P14 VGC P15 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP16 P15 VGC P16 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP17 P16 VGC P17 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP18 P17 VGC P18 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP19 P18 VGC P19 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP20 P19 VGC P20 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP21 P20 VGC P21 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP22 P21 VGC P22 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP23 P22 VGC P23 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP24 P23 VGC P24 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP25 P24 VGC P25 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP26 P25 VGC P26 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP27 P26 VGC P27 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP28 P27 VGC P28 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP29 P28 VGC P29 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP30 P29 VGC P30 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP31 P30 VGC P31 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP32 P31 VGC P32 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP33 P32 VGC P33 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP34 P33 VGC P34 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP35 P34 VGC P35 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP36 P35 VGC P36 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP37 P36 VGC P37 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP38 P37 VGC P38 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP39 P38 VGC P39 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP40 P39 VGC P40 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP41 P40 VGC P41 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP42 P41 VGC P42 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP43 P42 VGC P43 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP44 P43 VGC P44 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP45 P44 VGC P45 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP46 P45 VGC P46 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP47 P46 VGC P47 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP48 P47 VGC P48 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP49 P48 VGC P49 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP50 P49 VGC P50 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP51 P50 VGC P51 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP52 P51 VGC P52 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP53 P52 VGC P53 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP54 P53 VGC P54 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP55 P54 VGC P55 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP56 P55 VGC P56 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP57 P56 VGC P57 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP58 P57 VGC P58 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP59 P58 VGC P59 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP60 P59 VGC P60 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP61 P60 VGC P61 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP62 P61 VGC P62 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP63 P62 VGC P63 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP64 P63 VGC P64 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP65 P64 VGC P65 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP66 P65 VGC P66 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP67 P66 VGC P67 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP68 P67 VGC P68 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP69 P68 VGC P69 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP70 P69 VGC P70 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP71 P70 VGC P71 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP72 P71 VGC P72 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP73 P72 VGC P73 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP74 P73 VGC P74 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP75 P74 VGC P75 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP76 P75 VGC P76 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP77 P76 VGC P77 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP78 P77 VGC P78 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP79 P78 VGC P79 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP80 P79 VGC P80 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP81 P80 VGC P81 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP82 P81 VGC P82 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP83 P82 VGC P83 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP84 P83 VGC P84 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP85 P84 VGC P85 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP86 P85 VGC P86 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP87 P86 VGC P87 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP88 P87 VGC P88 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP89 P88 VGC P89 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP90 P89 VGC P90 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP91 P90 VGC P91 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMP92 P91 VGC XP VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* N chain, OUTN to XN
* copy of the P chain
XMN1 OUTN VGC N1 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN2 N1 VGC N2 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN3 N2 VGC N3 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN4 N3 VGC N4 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN5 N4 VGC N5 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN6 N5 VGC N6 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN7 N6 VGC N7 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN8 N7 VGC N8 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN9 N8 VGC N9 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN10 N9 VGC N10 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN11 N10 VGC N11 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN12 N11 VGC N12 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN13 N12 VGC N13 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN14 N13 VGC N14 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN15 N14 VGC N15 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN16 N15 VGC N16 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN17 N16 VGC N17 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN18 N17 VGC N18 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN19 N18 VGC N19 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN20 N19 VGC N20 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN21 N20 VGC N21 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN22 N21 VGC N22 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN23 N22 VGC N23 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN24 N23 VGC N24 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN25 N24 VGC N25 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN26 N25 VGC N26 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN27 N26 VGC N27 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN28 N27 VGC N28 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN29 N28 VGC N29 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN30 N29 VGC N30 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN31 N30 VGC N31 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN32 N31 VGC N32 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN33 N32 VGC N33 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN34 N33 VGC N34 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN35 N34 VGC N35 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN36 N35 VGC N36 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN37 N36 VGC N37 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN38 N37 VGC N38 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN39 N38 VGC N39 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN40 N39 VGC N40 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN41 N40 VGC N41 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN42 N41 VGC N42 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN43 N42 VGC N43 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN44 N43 VGC N44 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN45 N44 VGC N45 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN46 N45 VGC N46 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN47 N46 VGC N47 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN48 N47 VGC N48 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN49 N48 VGC N49 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN50 N49 VGC N50 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN51 N50 VGC N51 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN52 N51 VGC N52 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN53 N52 VGC N53 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN54 N53 VGC N54 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN55 N54 VGC N55 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN56 N55 VGC N56 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN57 N56 VGC N57 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN58 N57 VGC N58 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN59 N58 VGC N59 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN60 N59 VGC N60 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN61 N60 VGC N61 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN62 N61 VGC N62 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN63 N62 VGC N63 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN64 N63 VGC N64 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN65 N64 VGC N65 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN66 N65 VGC N66 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN67 N66 VGC N67 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN68 N67 VGC N68 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN69 N68 VGC N69 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN70 N69 VGC N70 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN71 N70 VGC N71 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN72 N71 VGC N72 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN73 N72 VGC N73 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN74 N73 VGC N74 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN75 N74 VGC N75 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN76 N75 VGC N76 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN77 N76 VGC N77 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN78 N77 VGC N78 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN79 N78 VGC N79 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN80 N79 VGC N80 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN81 N80 VGC N81 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN82 N81 VGC N82 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN83 N82 VGC N83 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN84 N83 VGC N84 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN85 N84 VGC N85 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN86 N85 VGC N86 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN87 N86 VGC N87 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN88 N87 VGC N88 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN89 N88 VGC N89 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN90 N89 VGC N90 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN91 N90 VGC N91 VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
XMN92 N91 VGC XN VSS sg13_lv_nmos w=0.6u l=4u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* range bypass
* HI leaves the last 10 units (3.35 MOhm). W/L of 4 at L = 0.5 um: 6.5 kOhm at slow_cold, 0.2% of
* what it leaves
XMHP OUTP HI P82 VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
XMHN OUTN HI N82 VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* power-up settle bypass
* SETTLE leaves the last unit (335 kOhm). W/L of 8 at L = 0.5 um: under 3 kOhm at slow_cold, below
* 1% of what it leaves, with little charge to inject into X when it opens
XMSP OUTP SETTLE P91 VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMSN OUTN SETTLE N91 VSS sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

.ends amidcoc_rc_chain
