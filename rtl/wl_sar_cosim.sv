// The stock Verilator shim of d_cosim drops sim_args, so the weights and
// offset (integers of Q10.4 steps) are set with -G at build time. Their
// defaults are out of range, so a build without them stops at elaboration.
module wl_sar_cosim #(
    parameter int WEIGHT1  = -1,
    parameter int WEIGHT2  = -1,
    parameter int WEIGHT3  = -1,
    parameter int WEIGHT4  = -1,
    parameter int WEIGHT5  = -1,
    parameter int WEIGHT6  = -1,
    parameter int WEIGHT7  = -1,
    parameter int WEIGHT8  = -1,
    parameter int WEIGHT9  = -1,
    parameter int WEIGHT10 = -1,
    parameter int WEIGHT11 = -1,
    parameter int WEIGHT12 = -1,
    parameter int OFFSET   = 1 << 20
) (
    // The shim walks each vector with an int shift and cannot take wide
    // ports, so the outputs are split into three of 17 to 32 bits. Verilator
    // groups ports by C type and keeps declaration order within a group.
    input  logic [2:0]  in,
    output logic [24:0] out_p,
    output logic [21:0] out_n,
    output logic [22:0] out_result
);

    localparam int WeightList[12] = '{WEIGHT1, WEIGHT2, WEIGHT3, WEIGHT4,
                                      WEIGHT5, WEIGHT6, WEIGHT7, WEIGHT8,
                                      WEIGHT9, WEIGHT10, WEIGHT11, WEIGHT12};

    // parameter checks
    for (genvar j = 0; j < 12; j++) begin : g_weight_check
        if (WeightList[j] < 0 || WeightList[j] > 16383) begin : g_bad
            $error("wl_sar_cosim: WEIGHT%0d missing or outside 0..16383 (got %0d)",
                   j + 1, WeightList[j]);
        end
    end

    if (OFFSET < -16384 || OFFSET > 16383) begin : g_bad_offset
        $error("wl_sar_cosim: OFFSET missing or outside -16384..16383 (got %0d)", OFFSET);
    end

    logic [12*14-1:0] weights;

    for (genvar j = 0; j < 12; j++) begin : g_weights
        assign weights[14*j +: 14] = 14'(WeightList[j]);
    end

    logic        sample;
    logic        ladder_rst;
    logic        cmp_clk;
    logic [11:1] pa;
    logic [11:1] pb;
    logic [11:1] na;
    logic [11:1] nb;
    logic [9:0]  code;
    logic [11:0] raw;
    logic        valid;

    wl_sar core (
        .clk       (in[0]),
        .rst_n     (in[1]),
        .cmp       (in[2]),
        .weights   (weights),
        .offset    (15'(OFFSET)),
        .sample    (sample),
        .ladder_rst(ladder_rst),
        .cmp_clk   (cmp_clk),
        .pa        (pa),
        .pb        (pb),
        .na        (na),
        .nb        (nb),
        .code      (code),
        .raw       (raw),
        .valid     (valid)
    );

    // d_cosim lists every vector from its most significant bit down
    assign out_p      = {sample, ladder_rst, cmp_clk, pa, pb};
    assign out_n      = {na, nb};
    assign out_result = {code, raw, valid};

endmodule
