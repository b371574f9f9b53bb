* retime: divider and PFD reset release, retimed to the rising edge of refd
.subckt retime refd div_rstb_in pfd_rstb_in div_rstb pfd_rstb vdd vss

* refd inverted for the arm stages
Nckp refdb refd vdd vdd pmos_lvt l=20n nfin=1 $ four 1-fin gates to drive
Nckn refdb refd vss vss nmos_lvt l=20n nfin=1 $ four 1-fin gates to drive

* divider flop, arm stage
* div_arm is set while refd is low and the input is high, and cleared whenever the input is low.
* Every node is static, so a reset held for microseconds cannot leak into a release.
Nda1 div_armb div_rstb_in div_arm_n vss nmos_lvt l=20n nfin=1 $ light load on the input line
Nda2 div_arm_n div_arm vss vss nmos_lvt l=20n nfin=1 $ keeps the arm set, minimum
Nda3 div_arm_n refdb vss vss nmos_lvt l=20n nfin=1 $ sets the arm, a whole low phase to do it
Nda4 div_armb div_rstb_in vdd vdd pmos_lvt l=20n nfin=1 $ clears the arm, minimum
Nda5 div_arm_p div_arm vdd vdd pmos_lvt l=20n nfin=1 $ keeps the arm clear, minimum
Nda6 div_armb refdb div_arm_p vdd pmos_lvt l=20n nfin=1 $ keeps the arm clear, minimum
Nda7 div_arm div_armb vdd vdd pmos_lvt l=20n nfin=1 $ feedback inverter, minimum
Nda8 div_arm div_armb vss vss nmos_lvt l=20n nfin=1 $ feedback inverter, minimum

* divider flop, run stage
Nds1 div_runb div_rstb_in div_run_n vss nmos_lvt l=20n nfin=2 $ three in series set the clock edge, 2 fins
Nds2 div_run_n div_run vss vss nmos_lvt l=20n nfin=1 $ keeps the run state, minimum
Nds3 div_run_n refd div_set_n vss nmos_lvt l=20n nfin=2 $ three in series, 2 fins
Nds4 div_set_n div_arm vss vss nmos_lvt l=20n nfin=2 $ three in series, 2 fins
Nds5 div_runb div_rstb_in vdd vdd pmos_lvt l=20n nfin=1 $ asynchronous clear, nothing fights it
Nds6 div_run_p div_run vdd vdd pmos_lvt l=20n nfin=1 $ holds the clear state, minimum
Nds7 div_runb refd div_run_p vdd pmos_lvt l=20n nfin=1 $ holds the clear state, minimum
Nds8 div_runb div_arm div_run_p vdd pmos_lvt l=20n nfin=1 $ holds the clear state, minimum
Nds9 div_run div_runb vdd vdd pmos_lvt l=20n nfin=1 $ feedback and output inverter, minimum
Nds10 div_run div_runb vss vss nmos_lvt l=20n nfin=1 $ feedback and output inverter, minimum
* With the input low, div_run and div_arm low and refd low, the pull-down stack floats on
* leakage. Both of its nodes are pulled up while the input is low, the level div_runb has then.
Nhds_run div_run_n div_rstb_in vdd vdd pmos_rvt l=20n nfin=1 $ holds a stack node only, one fin of regular VT
Nhds_set div_set_n div_rstb_in vdd vdd pmos_rvt l=20n nfin=1 $ same

* divider flop, output
* Two more stages put the release 20 ps or more behind refd, so refd has finished rising at the
* PFD before its reset lets go, and the PFD cannot take the edge that released it.
Ndo1 div_outb div_run vdd vdd pmos_lvt l=40n nfin=1 $ long L holds the release 20 ps behind refd at ff_cold
Ndo2 div_outb div_run vss vss nmos_lvt l=40n nfin=1 $ long L, as above
Ndo3 div_rstb div_outb vdd vdd pmos_lvt l=20n nfin=2 $ eight reset gates of the divider
Ndo4 div_rstb div_outb vss vss nmos_lvt l=20n nfin=2 $ eight reset gates of the divider

* PFD flop, arm stage
Npa1 pfd_armb pfd_rstb_in pfd_arm_n vss nmos_lvt l=20n nfin=1 $ mirror of the divider flop
Npa2 pfd_arm_n pfd_arm vss vss nmos_lvt l=20n nfin=1 $ mirror of the divider flop
Npa3 pfd_arm_n refdb vss vss nmos_lvt l=20n nfin=1 $ mirror of the divider flop
Npa4 pfd_armb pfd_rstb_in vdd vdd pmos_lvt l=20n nfin=1 $ mirror of the divider flop
Npa5 pfd_arm_p pfd_arm vdd vdd pmos_lvt l=20n nfin=1 $ mirror of the divider flop
Npa6 pfd_armb refdb pfd_arm_p vdd pmos_lvt l=20n nfin=1 $ mirror of the divider flop
Npa7 pfd_arm pfd_armb vdd vdd pmos_lvt l=20n nfin=1 $ mirror of the divider flop
Npa8 pfd_arm pfd_armb vss vss nmos_lvt l=20n nfin=1 $ mirror of the divider flop

* PFD flop, run stage
Nps1 pfd_runb pfd_rstb_in pfd_run_n vss nmos_lvt l=20n nfin=2 $ mirror of the divider flop
Nps2 pfd_run_n pfd_run vss vss nmos_lvt l=20n nfin=1 $ mirror of the divider flop
Nps3 pfd_run_n refd pfd_set_n vss nmos_lvt l=20n nfin=2 $ mirror of the divider flop
Nps4 pfd_set_n pfd_arm vss vss nmos_lvt l=20n nfin=2 $ mirror of the divider flop
Nps5 pfd_runb pfd_rstb_in vdd vdd pmos_lvt l=20n nfin=1 $ mirror of the divider flop
Nps6 pfd_run_p pfd_run vdd vdd pmos_lvt l=20n nfin=1 $ mirror of the divider flop
Nps7 pfd_runb refd pfd_run_p vdd pmos_lvt l=20n nfin=1 $ mirror of the divider flop
Nps8 pfd_runb pfd_arm pfd_run_p vdd pmos_lvt l=20n nfin=1 $ mirror of the divider flop
Nps9 pfd_run pfd_runb vdd vdd pmos_lvt l=20n nfin=1 $ mirror of the divider flop
Nps10 pfd_run pfd_runb vss vss nmos_lvt l=20n nfin=1 $ mirror of the divider flop
Nhps_run pfd_run_n pfd_rstb_in vdd vdd pmos_rvt l=20n nfin=1 $ mirror of the divider flop
Nhps_set pfd_set_n pfd_rstb_in vdd vdd pmos_rvt l=20n nfin=1 $ mirror of the divider flop

* PFD flop, output
Npo1 pfd_outb pfd_run vdd vdd pmos_lvt l=40n nfin=1 $ mirror of the divider flop
Npo2 pfd_outb pfd_run vss vss nmos_lvt l=40n nfin=1 $ mirror of the divider flop
Npo3 pfd_rstb pfd_outb vdd vdd pmos_lvt l=20n nfin=2 $ same drive as the divider output, so both release together
Npo4 pfd_rstb pfd_outb vss vss nmos_lvt l=20n nfin=2 $ same drive as the divider output

* wire load
Cw_refdb refdb vss {cwire}
Cw_div_armb div_armb vss {cwire}
Cw_div_arm div_arm vss {cwire}
Cw_div_arm_n div_arm_n vss {cwire}
Cw_div_arm_p div_arm_p vss {cwire}
Cw_div_runb div_runb vss {cwire}
Cw_div_run div_run vss {cwire}
Cw_div_run_n div_run_n vss {cwire}
Cw_div_set_n div_set_n vss {cwire}
Cw_div_run_p div_run_p vss {cwire}
Cw_div_outb div_outb vss {cwire}
Cw_div_rstb div_rstb vss {cwire}
Cw_pfd_armb pfd_armb vss {cwire}
Cw_pfd_arm pfd_arm vss {cwire}
Cw_pfd_arm_n pfd_arm_n vss {cwire}
Cw_pfd_arm_p pfd_arm_p vss {cwire}
Cw_pfd_runb pfd_runb vss {cwire}
Cw_pfd_run pfd_run vss {cwire}
Cw_pfd_run_n pfd_run_n vss {cwire}
Cw_pfd_set_n pfd_set_n vss {cwire}
Cw_pfd_run_p pfd_run_p vss {cwire}
Cw_pfd_outb pfd_outb vss {cwire}
Cw_pfd_rstb pfd_rstb vss {cwire}
.ends retime
