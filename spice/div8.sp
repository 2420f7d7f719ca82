* Divide-by-8 clock divider

.subckt div8 clk div_clk vdd vss

* TSPC divide-by-2, toggled by feeding its inverted output back to D
* Stage 1 follows the inverse of the feedback while clk is low
Nmp_d1 net_s1 half_b vdd vdd pmos_lvt nfin=2 $ two in series pull node_a up
Nmp_c1 node_a clk net_s1 vdd pmos_lvt nfin=2 $ two in series pull node_a up
Nmn_d1 node_a half_b vss vss nmos_lvt nfin=1 $ single device, light feedback load

* Stage 2 precharges while clk is low and evaluates on the rising edge
Nmp_c2 node_b clk vdd vdd pmos_lvt nfin=1 $ precharge has half a period
Nmn_a2 node_b node_a net_s2 vss nmos_lvt nfin=2 $ fast evaluate limits the stage 3 glitch
Nmn_c2 net_s2 clk vss vss nmos_lvt nfin=2 $ fast evaluate limits the stage 3 glitch

* Stage 3 holds the inverted output while clk is low
Nmp_b3 half_b node_b vdd vdd pmos_lvt nfin=2 $ drives feedback and buffer
Nmn_c3 half_b clk net_s3 vss nmos_lvt nfin=1 $ weak, so node_b wins the race at clk rise
Nmn_b3 net_s3 node_b vss vss nmos_lvt nfin=1 $ weak, so node_b wins the race at clk rise

* Buffer the dynamic output before it leaves the stage
Nmp_h half half_b vdd vdd pmos_lvt nfin=1 $ one flip-flop clock pin
Nmn_h half half_b vss vss nmos_lvt nfin=1 $ one flip-flop clock pin

* Two static toggle stages
Xdiv4 vss vdd half quarter quarter DFFHQNx1_ASAP7_75t_R
Xdiv8 vss vdd quarter div_clk div_clk DFFHQNx1_ASAP7_75t_R

* Wire loads
Cnet_s1 net_s1 vss {cwire}
Cnode_a node_a vss {cwire}
Cnode_b node_b vss {cwire}
Cnet_s2 net_s2 vss {cwire}
Chalf_b half_b vss {cwire}
Cnet_s3 net_s3 vss {cwire}
Chalf half vss {cwire}
Cquarter quarter vss {cwire}
Cdiv_clk div_clk vss {cwire}

.ends div8
