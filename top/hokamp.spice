* hokamp: fully-differential sample-and-hold, the level above the leaf cells
.subckt hokamp vdd vss inp inn outp outn vocm ibias clk trim0 trim1 trim2 trim3 trim4 trim5 trim6 ten thp thn cmp

* bias and clocks
xbias vdd vss ibias ncas vcmi vcasn vcasp vcmref vocm bias
xclk vdd vss clk ten p1 p1b p1e p1eb p2 p2b lclk clkgen

* input switches S1 track the pins, output switches S2 track the outputs
xs1p vdd vss p1 p1b inp botp bootstrap
xs1n vdd vss p1 p1b inn botn bootstrap
xs2p vdd vss p2 p2b outp botp bootstrap
xs2n vdd vss p2 p2b outn botn bootstrap

* sampling capacitors, S1e and output reset
xsamp vdd vss botp botn topp topn outp outn vcmi p1 p1e sampler

* the top plate of the outp side feeds the inverting input, so the loop flips around
xota vdd vss topn topp outp outn vcmc ibias ncas vcasn vcasp trim0 trim1 trim2 trim3 trim4 trim5 trim6 ota
xcmfb vdd vss outp outn vcmc vocm vcmref p1 p2 cmfb

* test-mode comparator
xlatch vdd vss outp outn thp thn lclk cmp latch

* estimated wire loads between the blocks
cw1 botp vss 20f
cw2 botn vss 20f
cw3 topp vss 10f
cw4 topn vss 10f
cw5 outp vss 15f
cw6 outn vss 15f
cw7 vcmc vss 5f
cw8 p1 vss 10f
cw9 p2 vss 10f
cw10 p1e vss 5f
cw11 vcmi vss 10f
.ends
