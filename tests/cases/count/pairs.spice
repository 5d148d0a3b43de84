* two or three devices a subcircuit, each subcircuit named for what its devices share
.subckt same_order A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
.ends same_order

.subckt swapped_order A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
.ends swapped_order

.subckt length_in_other_units A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=150n
.ends length_in_other_units

.subckt shared_drain A Y n1 VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
X1 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
.ends shared_drain

.subckt drain_on_source A Y n1 VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
X1 n1 A Y VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
.ends drain_on_source

.subckt other_gate A B Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
X1 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
.ends other_gate

.subckt other_body A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
X1 Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
.ends other_body

.subckt other_length A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.18
.ends other_length

.subckt other_model A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.64 l=0.15
X1 Y A VGND VNB sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
.ends other_model

.subckt empty VPWR VGND
Cw0 VGND VPWR 3.6825e-16
.ends empty
