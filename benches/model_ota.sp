* model ota: dc gain, unity-gain frequency, common-mode gain and static transfer of the ota
.include @HEADER@
.include @NETLIST@
.include open_loop.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 20 1 10g
let ad = v(outp) - v(outn)
meas ac gain_db find vdb(ad) at=1
meas ac ugf_hz when vdb(ad)=0
echo "ota gain_db=$&gain_db ugf_hz=$&ugf_hz"

alter vdm ac = 0
alter vcm ac = 1
ac lin 1 10 10
let acd = real(v(outp) - v(outn))
echo "common acd=$&acd"

* with the servo resistor at 1 ohm the servo follows at dc, so the sweep forces the output
* difference to dm less the input that the ota needs for it
alter rsv = 1
dc vdm -0.44 0.44 0.01
let vout = v(outp) - v(outn)
let vid = v(inp) - v(inn)
wrdata transfer.dat vout vid
.endc
.end
