* Starting guesses for the high-impedance nodes, which the operating point needs
.nodeset v(out)=0.4 v(inm)=0.4 v(inp)=0.4 v(vn)=0.3 v(vp)={supply-0.45} v(vbc)=0.4
.nodeset v(xa.xrn.n1)=0.4 v(xa.xrp.n1)=0.4
.nodeset v(xa.xrn.xp1.m)=0.4 v(xa.xrn.xp1.xp)=0.4 v(xa.xrn.xp1.y)=0.7 v(xa.xrn.xp1.g)=0.3 v(xa.xrn.xp1.d)=0.2
.nodeset v(xa.xrn.xp2.m)=0.4 v(xa.xrn.xp2.xp)=0.4 v(xa.xrn.xp2.y)=0.7 v(xa.xrn.xp2.g)=0.3 v(xa.xrn.xp2.d)=0.2
.nodeset v(xa.xrp.xp1.m)=0.4 v(xa.xrp.xp1.xp)=0.4 v(xa.xrp.xp1.y)=0.7 v(xa.xrp.xp1.g)=0.3 v(xa.xrp.xp1.d)=0.2
.nodeset v(xa.xrp.xp2.m)=0.4 v(xa.xrp.xp2.xp)=0.4 v(xa.xrp.xp2.y)=0.7 v(xa.xrp.xp2.g)=0.3 v(xa.xrp.xp2.d)=0.2
