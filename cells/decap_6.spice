* decap_6: one long nfet with its gate on VPWR over a VGND channel and one long pfet with its gate on VGND
* under a VPWR channel. Each gate takes the 2.08 um that six sites leave between the diffusion contacts.
* The widths fill the template's bands less the two gate contact rows between the devices.
.subckt decap_6 VPWR VGND VPB VNB
XN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.675 l=2.08
XP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=1.255 l=2.08
.ends decap_6
