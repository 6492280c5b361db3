* starting point for the operating point of any deck with the bias cell, the ota and its bench
* mirror (xbias, xota, xpb/xpo). The values are the settled ones at tt and ss_cold, between the two;
* the nodes that hang from the supply are given as vdd less their drop, so the one seed serves every
* corner. Without a seed on every internal node of the bias cell, the operating point fell back on
* ngspice's transient at ss_cold, and failed there with the sampler's S1e at half width.
.nodeset v(ibias)=0.39 v(ncas)=0.6 v(vcasn)=0.58 v(vcmref)=0.415
+ v(xbias.ar)=0.43 v(xbias.x11r)=0.2 v(xbias.ncd)=0.39 v(xbias.nb1)=0.19 v(xbias.nb2)=0.19 v(xbias.nb3)=0.19
+ v(vcmi)={vdd-0.54} v(vcasp)={vdd-0.67} v(xbias.pref)={vdd-0.62} v(xbias.pcd)={vdd-0.49}
+ v(xbias.m7r)={vdd-0.52} v(xbias.x9r)={vdd-0.2} v(pb)={vdd-0.71} v(vocm)={vdd/2}
