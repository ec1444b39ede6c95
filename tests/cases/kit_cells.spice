* three kit cells, one of them twice, and a cell of the project's own
.subckt chain a clk rst_n q vddd vss
X1 a vss vss vddd vddd n1 sky130_fd_sc_hd__clkinv_1
X2 n1 vss vss vddd vddd n2 sky130_fd_sc_hd__clkinv_1
X3 n2 clk vss vss vddd vddd n3 sky130_fd_sc_hd__nand2_1
X4 clk n3 rst_n vss vss vddd vddd q sky130_fd_sc_hd__dfrtp_1
X5 q vddd vss own_cell
.ends chain
