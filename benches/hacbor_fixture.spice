* =============================================================================
* hacbor_fixture.spice : HACBOR under test with its pin loads
* =============================================================================
* The deck that includes this drives vdda and the nodes vcore_src, vref_src,
* test_cmd, follow_cmd and force_cmd (0 or 1), sets the trim code with the
* parameters trim_b0 to trim_b3, and the reference strap with ref_sel.

xdut vdda 0 vcore vref test follow force trim0 trim1 trim2 trim3 pad rst_n tm_rst_n
+ ref_sel refout hacbor_core

* sources
rvcore vcore_src vcore 10
* A board that straps REF_SEL high ties VREF to VSSA.
bvref  vref_brd  0 v = v(vref_src) * (1 - {ref_sel})
rvref  vref_brd  vref  10k

* core-rail logic drivers, 1 kOhm, at the core-rail level
btest   test_drv   0 v = v(vcore_src) * v(test_cmd)
bfollow follow_drv 0 v = v(vcore_src) * v(follow_cmd)
bforce  force_drv  0 v = v(vcore_src) * v(force_cmd)
rtest   test_drv   test   1k
rfollow follow_drv follow 1k
rforce  force_drv  force  1k

* trim code as static tie-offs to the core rail
btrim0 trim0_drv 0 v = {trim_b0} * v(vcore_src)
btrim1 trim1_drv 0 v = {trim_b1} * v(vcore_src)
btrim2 trim2_drv 0 v = {trim_b2} * v(vcore_src)
btrim3 trim3_drv 0 v = {trim_b3} * v(vcore_src)
rtrim0 trim0_drv trim0 1k
rtrim1 trim1_drv trim1 1k
rtrim2 trim2_drv trim2 1k
rtrim3 trim3_drv trim3 1k

* reference strap to VDDA or VSSA, and the controller's idle REFOUT
bref_sel ref_sel_drv 0 v = {ref_sel} * v(vdda)
rref_sel ref_sel_drv ref_sel 1k
rrefout  0 refout 1k

* loads
cpad  pad      0 5p
crst  rst_n    0 1p
ctm   tm_rst_n 0 20f
