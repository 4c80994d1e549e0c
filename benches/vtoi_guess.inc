* starting guess for the operating point of the V-to-I and the bias diode: their operating point at ss_hot,
* nodes near the supply taken from VDDA. The V-to-I's IQ pin is named differently from deck to deck, so each
* deck sets its own (0.8 V). From the zero guess the operating point failed at tt and ss_cold in dac_charge
* once Rrep came from int1_core's extraction, at ss_cold in cmfb2_stb (CI-24) and in gm1_hd3's mismatch
* sample 3 (CI-25), with every method, the transient operating point included (design notes, revisions 5 and 7).
* The guess can move the V-to-I's bistable bypass latch: in vtoi_dc and code_step at ss_cold it gave the released
* filter where the zero guess gave the bypassed one, so only decks whose figures read the same with it take it
* (dac_charge, v2_step, cmfb2_stb, gm1_hd3 and core_hd3, each at its corners and samples; design notes, revisions
* 7 and 9), and vtoi_dc, whose operating point failed at tt without it once trim_ls had its tree decoder (revision 8).
.nodeset v(ibias)=1.117 v(ibn)=1.117 v(repb)=0.000 v(rept)=0.800 v(vbc)=1.238 v(vbd1)=1.020
+ v(vbd2)=1.020 v(vbdf)=1.020 v(vbh)={vdd-0.804} v(xvtoi.bypb)={vdd} v(xvtoi.byps)={vdd} v(xvtoi.dah)=0.836
+ v(xvtoi.dal)=0.836 v(xvtoi.dc)=0.837 v(xvtoi.dly)={vdd} v(xvtoi.dlyb)=0.000 v(xvtoi.f1)=0.736
+ v(xvtoi.f2)=0.736 v(xvtoi.fah)=0.006 v(xvtoi.fal)=0.006 v(xvtoi.fc)=0.010 v(xvtoi.ga)=0.333
+ v(xvtoi.gm)=0.395 v(xvtoi.good)={vdd} v(xvtoi.goodb)=0.000 v(xvtoi.gp)={vdd-1.168} v(xvtoi.gp1)={vdd}
+ v(xvtoi.gp2)={vdd} v(xvtoi.gp3)={vdd} v(xvtoi.gt)=0.241 v(xvtoi.gy)=0.457 v(xvtoi.l1)={vdd-0.664}
+ v(xvtoi.l2)={vdd-0.665} v(xvtoi.mbs)={vdd-0.299} v(xvtoi.md)={vdd-0.996} v(xvtoi.mds)={vdd-0.299}
+ v(xvtoi.mq)={vdd-0.997} v(xvtoi.mqc)={vdd-0.997} v(xvtoi.mqcs)={vdd-0.299} v(xvtoi.mqs)={vdd-0.299}
+ v(xvtoi.mr)={vdd-0.997} v(xvtoi.mrs)={vdd-0.299} v(xvtoi.nb)=0.267 v(xvtoi.nbm)={vdd-0.998}
+ v(xvtoi.nbs)=0.209 v(xvtoi.ncm)=0.750 v(xvtoi.ncms)={vdd-0.986} v(xvtoi.ncn)={vdd-1.298} v(xvtoi.ncpd)=1.198
+ v(xvtoi.ncps)={vdd-0.663} v(xvtoi.ncs)=0.448 v(xvtoi.o1)={vdd-1.116} v(xvtoi.oa)={vdd-1.168}
+ v(xvtoi.pb)={vdd-1.124} v(xvtoi.pg)=1.462 v(xvtoi.pn)=0.539 v(xvtoi.prg)=0.645 v(xvtoi.prh)={vdd-1.181}
+ v(xvtoi.pu)={vdd-1.094} v(xvtoi.qc)=0.935 v(xvtoi.qg)=0.678 v(xvtoi.qr)=0.176 v(xvtoi.qs)=0.178
+ v(xvtoi.sr)=0.240 v(xvtoi.su)=0.242 v(xvtoi.ta)={vdd-1.377} v(xvtoi.tc)=1.306 v(xvtoi.th)={vdd-1.349}
+ v(xvtoi.tl)={vdd-1.349} v(xvtoi.vbhg)={vdd-0.804} v(xvtoi.wah)={vdd-1.404} v(xvtoi.wal)={vdd-1.404}
+ v(xvtoi.wc)=1.210 v(xvtoi.xbr2.dt)=0.000 v(xvtoi.xbr3.dt)=0.000 v(xvtoi.xbr4.dt)=0.000 v(xvtoi.xcbc.1)=1.238
+ v(xvtoi.xcbd.1)=1.020 v(xvtoi.xcc.1)={vdd-1.168} v(xvtoi.xdc.1)={vdd} v(xvtoi.xgra1.dt)=0.000
+ v(xvtoi.xgra2.dt)=0.000 v(xvtoi.xgrt.dt)=0.000 v(xvtoi.xq)=0.173 v(xvtoi.xqcr.dt)=0.000 v(xvtoi.xr)=0.453
+ v(xvtoi.xrb0.dt)=0.000 v(xvtoi.xrd0.dt)=0.000 v(xvtoi.xrd1.dt)=0.000 v(xvtoi.xrd2.dt)=0.000
+ v(xvtoi.xrd3.dt)=0.000 v(xvtoi.xrm0.dt)=0.000 v(xvtoi.xrm1.dt)=0.000 v(xvtoi.xrm2.dt)=0.000
+ v(xvtoi.xrm3.dt)=0.000 v(xvtoi.xrnb.dt)=0.000 v(xvtoi.xrq0.dt)=0.000 v(xvtoi.xrqc0.dt)=0.000
+ v(xvtoi.xrr0.dt)=0.000 v(xvtoi.xrr1.dt)=0.000 v(xvtoi.xrr2.dt)=0.000 v(xvtoi.xrr3.dt)=0.000
+ v(xvtoi.xru.dt)=0.000 v(xvtoi.xu)=0.854
