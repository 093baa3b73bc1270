* term bench: leg resistance and comparator over TRIM, trimmed termination, pad return loss
*==============================================================================
* term.sp    trim search, trimmed termination and differential return loss
*==============================================================================

*------------------------------------------------------------------------------
* Supplies and reference
*------------------------------------------------------------------------------
VCC      VCC    0      {vdd}
VDD      VCMOS  0      {vdd_cmos}
IREF     VCC    IREFN  100u
RREF     VCC    RREFN  50                                    $ 50.0 ohm 0.1%, from RREF to VCC

*------------------------------------------------------------------------------
* Codes, trim enable and comparator clock
*------------------------------------------------------------------------------
VTRIM0   TRIM0  0      0
VTRIM1   TRIM1  0      0
VTRIM2   TRIM2  0      0
VTRIM3   TRIM3  0      0
VTRIM4   TRIM4  0      0
VTRIM5   TRIM5  0      0
VTRIMEN  TRIMEN 0      {vdd_cmos}
VCLK     CLKS   0      pulse(0 {vdd_cmos} 0.5n 100p 100p 1.9n 4n)   $ 250 MHz, rising at 0.5, 4.5, 8.5 ns
RCLK     CLKS   CMPCLK 50

*------------------------------------------------------------------------------
* Test currents: legs at DC and 1 MHz, differential port for return loss
*------------------------------------------------------------------------------
IP       0      PADP   dc 0 ac 1
IN       0      PADN   dc 0 ac 1
ID       PADN   PADP   dc 100u ac 0

*------------------------------------------------------------------------------
* Blocks
*------------------------------------------------------------------------------
XBIAS    IREFN  IBTERM IB1 IB2 IB3 IB4 IB5 IB6 IB7 IB8 IB9 IB10 IB11 IB12 IB13
+        IB14 IB15 IB16 IB17 IB18 VCC 0  bias
XPADP    PADP   VCC    0      rx_pad
XPADN    PADN   VCC    0      rx_pad
XTERM    PADP   PADN   TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMEN IBTERM RREFN
+        CMPCLK CMP    VCC    VCMOS  0      term

*------------------------------------------------------------------------------
* Loads: CTLE input, trim engine input, other blocks' IB diodes
*------------------------------------------------------------------------------
XCTP     PADP   0      cparasitic c=35f
XCTN     PADN   0      cparasitic c=35f
XMCN     CMPL   CMP    0      0      sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCP     CMPL   CMP    VCMOS  VCMOS    sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XD1      IB1    IB1    0      0      sg13_hv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XD2      IB2    IB2    0      0      sg13_hv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XD3      IB3    IB3    0      0      sg13_hv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XD4      IB4    IB4    0      0      sg13_hv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XD5      IB5    IB5    0      0      sg13_hv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XD6      IB6    IB6    0      0      sg13_hv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XD7      IB7    IB7    0      0      sg13_hv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XD8      IB8    IB8    0      0      sg13_hv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XD9      IB9    IB9    0      0      sg13_hv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XD10     IB10   IB10   0      0      sg13_hv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XD11     IB11   IB11   0      0      sg13_hv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XD12     IB12   IB12   0      0      sg13_hv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XD13     IB13   IB13   0      0      sg13_hv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XD14     IB14   IB14   0      0      sg13_hv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XD15     IB15   IB15   0      0      sg13_hv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XD16     IB16   IB16   0      0      sg13_hv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XD17     IB17   IB17   0      0      sg13_hv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
XD18     IB18   IB18   0      0      sg13_hv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

.control
set num_threads=1

*------------------------------------------------------------------------------
* Code sweep with TRIMEN high: leg resistance and comparator decision
*------------------------------------------------------------------------------
* Every analysis opens its own plot, so results are copied into the constant
* plot after each run. The legs are read from the transient's operating point
* with 100 uA through both in series. One mismatch draw holds for the whole run.
op
let vlogic = v(vcmos)
set run = $curplot
setplot const
let vhigh = {$run}.vlogic
destroy $run

let rp = vector(64)
let rn = vector(64)
let cmp = vector(64)
let code = 0
while code < 64
  let rest = code
  let bit = 0
  while bit < 6
    let level = vhigh*(rest - 2*floor(rest/2))
    let rest = floor(rest/2)
    alter vtrim$&bit dc = $&level
    let bit = bit + 1
  end

  tran 100p 9n
  let rps = (v(padp)[0] - v(xterm.vterm)[0])/100u
  let rns = (v(xterm.vterm)[0] - v(padn)[0])/100u
  let cmps = v(cmp)[length(v(cmp))-1]
  set run = $curplot
  setplot const
  let rp[code] = {$run}.rps
  let rn[code] = {$run}.rns
  let cmp[code] = {$run}.cmps/vhigh
  destroy $run
  let rpc = rp[code]
  let rnc = rn[code]
  let cmpc = cmp[code]
  echo "trim $&code rp $&rpc rn $&rnc cmp $&cmpc"
  let code = code + 1
end

*------------------------------------------------------------------------------
* Trimmed code: the first code at which CMP falls to 0
*------------------------------------------------------------------------------
let trim_code = 63
let flips = 0
let code = 1
while code < 64
  if (cmp[code-1] > 0.5) & (cmp[code] < 0.5)
    if flips = 0
      let trim_code = code
    end
  end
  if abs(cmp[code] - cmp[code-1]) > 0.5
    let flips = flips + 1
  end
  let code = code + 1
end
if cmp[0] < 0.5
  let trim_code = 0
end
echo "cmp_sign_changes $&flips"

let rest = trim_code
let bit = 0
while bit < 6
  let level = vhigh*(rest - 2*floor(rest/2))
  let rest = floor(rest/2)
  alter vtrim$&bit dc = $&level
  let bit = bit + 1
end

*------------------------------------------------------------------------------
* Trimmed termination and return loss, TRIMEN low
*------------------------------------------------------------------------------
alter vtrimen dc = 0
alter id dc = 0
op
let vtermdc = v(xterm.vterm)
set run = $curplot
setplot const
let vterm_v = {$run}.vtermdc
destroy $run

ac lin 3 1e6 2e6
let rpt = real(v(padp)[0] - v(xterm.vterm)[0])
let rnt = real(v(padn)[0] - v(xterm.vterm)[0])
set run = $curplot
setplot const
let term_p_ohm = {$run}.rpt
let term_n_ohm = {$run}.rnt
destroy $run

alter @ip[acmag] = 0
alter @in[acmag] = 0
alter @id[acmag] = 1
ac dec 40 50e6 8e9
let zdiff = v(padp) - v(padn)
let rl = -db((zdiff - 100)/(zdiff + 100))
let rlmin = vecmin(rl)
set run = $curplot
setplot const
let rl_min_db = {$run}.rlmin
destroy $run

print trim_code
print term_p_ohm
print term_n_ohm
print rl_min_db
print vterm_v
.endc

.end
