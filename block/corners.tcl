# yarcs block corners: name -> Liberty view and the RC rules its parasitics are
# extracted with.  Pairs equal spec.yaml corners (tests/test_spec_block.py).
# Paths: Liberty relative to the repo, RC rules relative to $PDK_ROOT.
set yarcs_corners {
  tt_025C_3v30 {liberty lib/liberty/yarcs__tt_025C_3v30.lib rc nom rc_rules sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre}
  ss_100C_3v00 {liberty lib/liberty/yarcs__ss_100C_3v00.lib rc max rc_rules sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre}
  ff_n40C_3v60 {liberty lib/liberty/yarcs__ff_n40C_3v60.lib rc min rc_rules sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre}
}
