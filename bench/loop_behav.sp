* Closed loop with behavioural oscillator and dividers
.include @HEADER@
.include @NETLIST@
.option method=trap chgtol=1e-16 klu

vdd vdd 0 {vdd}
vpd pd 0 0
vicp0 icp0 0 {vdd}
vicp1 icp1 0 0

* reference, 50 ps edges through 50 ohm
vref refsrc 0 pulse(0 {vdd} @REF_DELAY@ 50p 50p 4.95n 10n)
rref refsrc ref 50

* hold from the start, released between feedback edges as in the transistor run
* The detector's flip-flops can power up set, so the start needs the reset that hold gives.
vhold hold 0 pwl(0 {vdd} @HOLD_END@ {vdd} @HOLD_FALL@ 0)

* detector inputs as in the core
cw_ref ref 0 5f
xreftap vdd 0 ref refd pfd_tap
xfbtap vdd 0 fb fbd pfd_tap
cw_refd refd 0 2f
cw_fbd fbd 0 2f

* detector, pump, filter, bias and monitor on transistors
xbias vdd 0 pd ib_cp ib_vco ib_cml ib_c2c ib_cmp ib_clk vmid vth_hi vth_lo bias
xpfd vdd 0 refd fbd hold up upb dn dnb pfd
xcp vdd 0 up upb dn dnb vctrl ib_cp icp0 icp1 cp
xlpf vctrl 0 lpf
xvcmon vdd 0 vctrl hold vmid vth_hi vth_lo ib_cmp vc_hi vc_mid vc_lo vcmon
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
cw_vctrl vctrl 0 15f

* oscillator and divide-by-32 as a phase integrator fitted at the lock point
* The integrator holds only the deviation from the target, in oscillator cycles, to keep its precision.
* It starts when hold falls, because the first feedback edge is placed by the transistor probe run,
* whose edge time already contains the drift while hold ties vctrl to vmid.
bdev 0 dev i=@KVCO@*(v(vctrl)-@VLOCK@)*(v(hold) < {vdd}/2 ? 1 : 0)
cdev dev 0 1
rdev dev 0 1e15

* feedback edge fitted to the fb pin's edge, loaded as in the core
bfb fbsrc 0 v={vdd}/2*(1+tanh(@STEEPNESS@*sin(2*3.141592653589793*(time*@FTARGET@/32+v(dev)/32+@PHASE0@))))
rfb fbsrc fb 50
cw_fb fb 0 10f
xcnt vdd 0 fb clk_cnt 0 tspc_div2
ccnt clk_cnt 0 5f

* varactor and follower load on vctrl, measured with the tank running
cvaractor vctrl 0 @CVARACTOR@

.ic v(vctrl)=@VLOCK@ @FILTER_IC@ v(dev)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(vctrl) v(xlpf.zero) i(vdd)

* run in stretches until the bench's check has decided the lock
* A stop set on a vector adds no time point, and the first stop falls on a reference breakpoint, so every
* stretch follows the uninterrupted run exactly. A check that writes no answer fails the run.
stop when time > @FIRST_CHECK@
tran 5p @STOP@ 0 @MAXSTEP@
let decided = 0
while decided = 0
  wrdata @PARTIAL@ v(ref) v(fb) v(vctrl) v(xlpf.zero)
  shell rm -f @VERDICT@
  shell @CHECK@
  let decided = 2
  source @VERDICT@
  if decided = 0
    delete all
    stop when time > checkpoint
    resume
  end
end
wrdata @OUT@ v(ref) v(fb) v(vctrl) v(xlpf.zero) i(vdd)
rusage all
.endc
.end
