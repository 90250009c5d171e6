* Test stand-in for gmc_bpf, not the product filter.
* Ideal behavioural elements only, used by the trim plumbing tests.
* The centre frequency is 19.6 MHz * 1.028^code at 27 C and falls by 0.1 %/K.

.subckt standin_gyrator ap an gm
bforwardp 0 nl1p i = v(gm)*v(ap)
cnodep nl1p 0 1p
bbackp ap 0 i = v(gm)*v(nl1p)
rleakp nl1p 0 1g
bforwardn 0 nl1n i = v(gm)*v(an)
cnoden nl1n 0 1p
bbackn an 0 i = v(gm)*v(nl1n)
rleakn nl1n 0 1g
.ends

.subckt gmc_bpf inp inn outp outn trim4 trim3 trim2 trim1 trim0 pd vdd vss

* TRIM DECODE
bcode code 0 v = 16*u(v(trim4,vss)-v(vdd,vss)/2) + 8*u(v(trim3,vss)-v(vdd,vss)/2)
+ + 4*u(v(trim2,vss)-v(vdd,vss)/2) + 2*u(v(trim1,vss)-v(vdd,vss)/2) + u(v(trim0,vss)-v(vdd,vss)/2)
bgm gm 0 v = 2*pi*1p*19.6e6*exp(0.027615*v(code))*(1 - 1e-3*(temper - 27))

* FIRST RESONATOR
binputp 0 n1p i = v(gm)/2.5*v(inp,inn)/2
binputn 0 n1n i = -v(gm)/2.5*v(inp,inn)/2
c1p n1p 0 1p
c1n n1n 0 1p
blossp n1p 0 i = v(gm)/2.5*v(n1p)
blossn n1n 0 i = v(gm)/2.5*v(n1n)
rnoisep n1p 0 1meg
rnoisen n1n 0 1meg
xl1 n1p n1n gm standin_gyrator

* SECOND RESONATOR
bcouplep 0 nc2p i = v(gm)/2.5*v(n1p)
bcouplen 0 nc2n i = v(gm)/2.5*v(n1n)
c2p nc2p 0 1p
c2n nc2n 0 1p
bloss2p nc2p 0 i = v(gm)/2.5*v(nc2p)
bloss2n nc2n 0 i = v(gm)/2.5*v(nc2n)
rnoise2p nc2p 0 1meg
rnoise2n nc2n 0 1meg
bforward2p 0 nl2p i = v(gm)*v(nc2p)
bforward2n 0 nl2n i = v(gm)*v(nc2n)
cl2p nl2p 0 1p
cl2n nl2n 0 1p
bback2p nc2p 0 i = v(gm)*v(nl2p)
bback2n nc2n 0 i = v(gm)*v(nl2n)
rleak2p nl2p 0 1g
rleak2n nl2n 0 1g

* OUTPUT WITH A WEAK CUBIC TERM
boutp outp vss v = v(vdd,vss)/2 + (v(nc2p,nc2n) - 0.25*v(nc2p,nc2n)*v(nc2p,nc2n)*v(nc2p,nc2n))/2
boutn outn vss v = v(vdd,vss)/2 - (v(nc2p,nc2n) - 0.25*v(nc2p,nc2n)*v(nc2p,nc2n)*v(nc2p,nc2n))/2
.ends
