// Routed block of the Cadmux row cells: chains, fan-out trees, MUX2_X1 trees and a tri-state bus

module row_block (
    input  wire [7:0] d,
    input  wire [2:0] s,
    input  wire [3:0] en_n,
    output wire [1:0] chain_q,
    output wire       mux_q,
    output wire       bus_q,
    output wire [3:0] fan_q,
    output wire       loop_q
);

    // Inverter chain of ten, d[0] to chain_q[0]
    wire [8:0] c;
    INV_X1 u_chain0 (.A(d[0]), .Y(c[0]));
    INV_X1 u_chain1 (.A(c[0]), .Y(c[1]));
    INV_X1 u_chain2 (.A(c[1]), .Y(c[2]));
    INV_X1 u_chain3 (.A(c[2]), .Y(c[3]));
    INV_X1 u_chain4 (.A(c[3]), .Y(c[4]));
    INV_X1 u_chain5 (.A(c[4]), .Y(c[5]));
    INV_X1 u_chain6 (.A(c[5]), .Y(c[6]));
    INV_X1 u_chain7 (.A(c[6]), .Y(c[7]));
    INV_X1 u_chain8 (.A(c[7]), .Y(c[8]));
    INV_X1 u_chain9 (.A(c[8]), .Y(chain_q[0]));

    // Fan-out tree: one net of fan-out 3, three nets of fan-out 4, twelve leaves
    wire root, branch_a, branch_b, branch_c;
    wire [11:0] leaf;
    INV_X1 u_root (.A(d[1]), .Y(root));
    INV_X1 u_branch_a (.A(root), .Y(branch_a));
    INV_X1 u_branch_b (.A(root), .Y(branch_b));
    INV_X1 u_branch_c (.A(root), .Y(branch_c));
    INV_X1 u_leaf0 (.A(branch_a), .Y(leaf[0]));
    INV_X1 u_leaf1 (.A(branch_a), .Y(leaf[1]));
    INV_X1 u_leaf2 (.A(branch_a), .Y(leaf[2]));
    INV_X1 u_leaf3 (.A(branch_a), .Y(leaf[3]));
    INV_X1 u_leaf4 (.A(branch_b), .Y(leaf[4]));
    INV_X1 u_leaf5 (.A(branch_b), .Y(leaf[5]));
    INV_X1 u_leaf6 (.A(branch_b), .Y(leaf[6]));
    INV_X1 u_leaf7 (.A(branch_b), .Y(leaf[7]));
    INV_X1 u_leaf8 (.A(branch_c), .Y(leaf[8]));
    INV_X1 u_leaf9 (.A(branch_c), .Y(leaf[9]));
    INV_X1 u_leaf10 (.A(branch_c), .Y(leaf[10]));
    INV_X1 u_leaf11 (.A(branch_c), .Y(leaf[11]));

    // Eight-to-one MUX2_X1 tree over leaf[7:0]
    wire [3:0] m8_first;
    wire [1:0] m8_second;
    wire m8;
    MUX2_X1 u_m8_a0 (.A0(leaf[0]), .A1(leaf[1]), .S(s[0]), .Y(m8_first[0]));
    MUX2_X1 u_m8_a1 (.A0(leaf[2]), .A1(leaf[3]), .S(s[0]), .Y(m8_first[1]));
    MUX2_X1 u_m8_a2 (.A0(leaf[4]), .A1(leaf[5]), .S(s[0]), .Y(m8_first[2]));
    MUX2_X1 u_m8_a3 (.A0(leaf[6]), .A1(leaf[7]), .S(s[0]), .Y(m8_first[3]));
    MUX2_X1 u_m8_b0 (.A0(m8_first[0]), .A1(m8_first[1]), .S(s[1]), .Y(m8_second[0]));
    MUX2_X1 u_m8_b1 (.A0(m8_first[2]), .A1(m8_first[3]), .S(s[1]), .Y(m8_second[1]));
    MUX2_X1 u_m8_c0 (.A0(m8_second[0]), .A1(m8_second[1]), .S(s[2]), .Y(m8));

    // Four-to-one trees over leaf[11:8] and over d[5:2]
    wire [1:0] m4_first, n4_first;
    wire m4, n4;
    MUX2_X1 u_m4_a0 (.A0(leaf[8]), .A1(leaf[9]), .S(s[0]), .Y(m4_first[0]));
    MUX2_X1 u_m4_a1 (.A0(leaf[10]), .A1(leaf[11]), .S(s[0]), .Y(m4_first[1]));
    MUX2_X1 u_m4_b0 (.A0(m4_first[0]), .A1(m4_first[1]), .S(s[1]), .Y(m4));
    MUX2_X1 u_n4_a0 (.A0(d[2]), .A1(d[3]), .S(s[1]), .Y(n4_first[0]));
    MUX2_X1 u_n4_a1 (.A0(d[4]), .A1(d[5]), .S(s[1]), .Y(n4_first[1]));
    MUX2_X1 u_n4_b0 (.A0(n4_first[0]), .A1(n4_first[1]), .S(s[2]), .Y(n4));
    MUX2_X1 u_mux_out (.A0(m8), .A1(m4), .S(s[2]), .Y(mux_q));

    // Tri-state bus of four EINV_X1 with their own enables
    wire bus, bus_n, bus_fan;
    EINV_X1 u_bus0 (.A(m8), .EN_N(en_n[0]), .Y(bus));
    EINV_X1 u_bus1 (.A(m4), .EN_N(en_n[1]), .Y(bus));
    EINV_X1 u_bus2 (.A(n4), .EN_N(en_n[2]), .Y(bus));
    EINV_X1 u_bus3 (.A(c[4]), .EN_N(en_n[3]), .Y(bus));
    INV_X1 u_bus_n (.A(bus), .Y(bus_n));
    INV_X1 u_bus_q (.A(bus_n), .Y(bus_q));

    // Fan-out of 4 from the bus to the outputs
    INV_X1 u_bus_fan (.A(bus_n), .Y(bus_fan));
    INV_X1 u_fan0 (.A(bus_fan), .Y(fan_q[0]));
    INV_X1 u_fan1 (.A(bus_fan), .Y(fan_q[1]));
    INV_X1 u_fan2 (.A(bus_fan), .Y(fan_q[2]));
    INV_X1 u_fan3 (.A(bus_fan), .Y(fan_q[3]));

    // Alternating INV_X1 and MUX2_X1 stages, each MUX2_X1 taking d[7] as its other input
    wire [10:0] l;
    INV_X1 u_loop0 (.A(d[6]), .Y(l[0]));
    MUX2_X1 u_loop1 (.A0(l[0]), .A1(d[7]), .S(s[2]), .Y(l[1]));
    INV_X1 u_loop2 (.A(l[1]), .Y(l[2]));
    MUX2_X1 u_loop3 (.A0(d[7]), .A1(l[2]), .S(s[1]), .Y(l[3]));
    INV_X1 u_loop4 (.A(l[3]), .Y(l[4]));
    MUX2_X1 u_loop5 (.A0(l[4]), .A1(d[7]), .S(s[0]), .Y(l[5]));
    INV_X1 u_loop6 (.A(l[5]), .Y(l[6]));
    MUX2_X1 u_loop7 (.A0(d[7]), .A1(l[6]), .S(s[2]), .Y(l[7]));
    INV_X1 u_loop8 (.A(l[7]), .Y(l[8]));
    MUX2_X1 u_loop9 (.A0(l[8]), .A1(d[7]), .S(s[1]), .Y(l[9]));
    INV_X1 u_loop10 (.A(l[9]), .Y(l[10]));
    MUX2_X1 u_loop11 (.A0(d[7]), .A1(l[10]), .S(s[0]), .Y(loop_q));

    // Second inverter chain, from the loop's middle to chain_q[1]
    wire [6:0] e;
    INV_X1 u_tail0 (.A(l[5]), .Y(e[0]));
    INV_X1 u_tail1 (.A(e[0]), .Y(e[1]));
    INV_X1 u_tail2 (.A(e[1]), .Y(e[2]));
    INV_X1 u_tail3 (.A(e[2]), .Y(e[3]));
    INV_X1 u_tail4 (.A(e[3]), .Y(e[4]));
    INV_X1 u_tail5 (.A(e[4]), .Y(e[5]));
    INV_X1 u_tail6 (.A(e[5]), .Y(e[6]));
    INV_X1 u_tail7 (.A(e[6]), .Y(chain_q[1]));

endmodule
