* Glitch-free clock selector

.subckt clk_mux ring ref sel0 sel1 out stopped vdd vss

* Decode the select lines
Xsel0_inv vss vdd sel0 sel0_b INVx1_ASAP7_75t_R
Xsel1_inv vss vdd sel1 sel1_b INVx1_ASAP7_75t_R
Xring_dec vss vdd sel0 sel1_b ring_dec_b NAND2xp5_ASAP7_75t_R
Xref_dec vss vdd sel1 sel0_b ref_dec_b NAND2xp5_ASAP7_75t_R
Xstop_dec vss vdd sel0 sel1 stop_req NOR2xp33_ASAP7_75t_R

* Request a clock only once the other one is off
Xring_req vss vdd ring_dec_b ref_en ring_req NOR2xp33_ASAP7_75t_R
Xref_req vss vdd ref_dec_b ring_en ref_req NOR2xp33_ASAP7_75t_R

* Synchronise each request on the falling edge of its own clock
Xring_sync1 vss vdd ring ring_req ring_meta_b DFFLQNx1_ASAP7_75t_R
Xring_sync2 vss vdd ring ring_meta_b ring_en DFFLQNx1_ASAP7_75t_R
Xref_sync1 vss vdd ref ref_req ref_meta_b DFFLQNx1_ASAP7_75t_R
Xref_sync2 vss vdd ref ref_meta_b ref_en DFFLQNx1_ASAP7_75t_R

* Gate each clock and merge the two
Xring_gate vss vdd ring ring_en ring_gated_b NAND2x1_ASAP7_75t_R
Xref_gate vss vdd ref ref_en ref_gated_b NAND2x1_ASAP7_75t_R
Xmerge vss vdd ring_gated_b ref_gated_b out NAND2x1_ASAP7_75t_R

* Acknowledge a stop once both gates are closed
Xidle vss vdd ring_en ref_en idle NOR2xp33_ASAP7_75t_R
Xstopped vss vdd idle stop_req stopped AND2x2_ASAP7_75t_R

* Wire loads
Csel0_b sel0_b vss {cwire}
Csel1_b sel1_b vss {cwire}
Cring_dec_b ring_dec_b vss {cwire}
Cref_dec_b ref_dec_b vss {cwire}
Cstop_req stop_req vss {cwire}
Cring_req ring_req vss {cwire}
Cref_req ref_req vss {cwire}
Cring_meta_b ring_meta_b vss {cwire}
Cring_en ring_en vss {cwire}
Cref_meta_b ref_meta_b vss {cwire}
Cref_en ref_en vss {cwire}
Cring_gated_b ring_gated_b vss {cwire}
Cref_gated_b ref_gated_b vss {cwire}
Cout out vss {cwire}
Cidle idle vss {cwire}
Cstopped stopped vss {cwire}

.ends clk_mux
