* Reset switches of one integrator
.subckt rswitch sump sumn outp outn cmfb vcmi vcm vbref rst rstb vdd vss wsum=8 nfsum=1 wout=4 nfout=1 wcm=1

* summing nodes
xsp sump rst vcmi vss sky130_fd_pr__nfet_01v8 w={wsum} l=0.15 nf={nfsum} ad={0.29*wsum} as={0.29*wsum} pd={2*wsum+0.58*nfsum} ps={2*wsum+0.58*nfsum} $ nfet alone: at 0.77 V a pfet is off at ss_cold; width holds the reset loop gain below 1
xsn sumn rst vcmi vss sky130_fd_pr__nfet_01v8 w={wsum} l=0.15 nf={nfsum} ad={0.29*wsum} as={0.29*wsum} pd={2*wsum+0.58*nfsum} ps={2*wsum+0.58*nfsum} $ as xsp

* outputs
xonp outp rst vcm vss sky130_fd_pr__nfet_01v8 w={wout} l=0.15 nf={nfout} ad={0.29*wout} as={0.29*wout} pd={2*wout+0.58*nfout} ps={2*wout+0.58*nfout} $ CMOS at 0.9 V: each half is near threshold at ss_cold
xopp outp rstb vcm vdd sky130_fd_pr__pfet_01v8 w={wout} l=0.15 nf={nfout} ad={0.29*wout} as={0.29*wout} pd={2*wout+0.58*nfout} ps={2*wout+0.58*nfout} $ as xonp
xonn outn rst vcm vss sky130_fd_pr__nfet_01v8 w={wout} l=0.15 nf={nfout} ad={0.29*wout} as={0.29*wout} pd={2*wout+0.58*nfout} ps={2*wout+0.58*nfout} $ as xonp
xopn outn rstb vcm vdd sky130_fd_pr__pfet_01v8 w={wout} l=0.15 nf={nfout} ad={0.29*wout} as={0.29*wout} pd={2*wout+0.58*nfout} ps={2*wout+0.58*nfout} $ as xonp

* CMFB node
xcm cmfb rst vbref vss sky130_fd_pr__nfet_01v8 w={wcm} l=0.15 ad={0.29*wcm} as={0.29*wcm} pd={2*wcm+0.58} ps={2*wcm+0.58} $ nfet alone at about 0.7 V, and from vdd its gate drive is only vdd - vbref, which sets the width

* wiring
cwsp sump vss 1f
cwsn sumn vss 1f
cwop outp vss 1f
cwon outn vss 1f
cwcm cmfb vss 1f
.ends rswitch
