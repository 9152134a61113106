module wl_sar (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             cmp,
    input  logic [12*14-1:0] weights,
    input  logic [14:0]      offset,
    output logic             sample,
    output logic             ladder_rst,
    output logic             cmp_clk,
    output logic [11:1]      pa,
    output logic [11:1]      pb,
    output logic [11:1]      na,
    output logic [11:1]      nb,
    output logic [9:0]       code,
    output logic [11:0]      raw,
    output logic             valid
);

    localparam int Decisions = 12;
    localparam int Nodes = 11;
    localparam int WeightBits = 14;
    localparam int SumBits = 20;
    localparam logic [3:0] LastTrack = 4'd3;
    localparam logic [3:0] FirstDecision = 4'd4;

    // start-up and frame counter
    logic       armed;
    logic       active;
    logic [3:0] phase;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            armed  <= 1'b0;
            active <= 1'b0;
            phase  <= 4'd0;
        end else if (!armed) begin
            armed <= 1'b1;
        end else if (!active) begin
            active <= 1'b1;
            phase  <= 4'd0;
        end else begin
            phase <= phase + 4'd1;
        end
    end

    logic [3:0] next_phase;
    logic       frame_start;
    logic       deciding;

    assign next_phase  = active ? phase + 4'd1 : 4'd0;
    assign frame_start = armed && next_phase == 4'd0;
    assign deciding    = active && phase >= FirstDecision;

    // phase controls
    logic open_rise;
    logic open_fall;
    logic compare;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample    <= 1'b0;
            open_rise <= 1'b0;
            compare   <= 1'b0;
        end else begin
            sample    <= armed && next_phase <= LastTrack;
            open_rise <= armed && next_phase >= LastTrack;
            compare   <= armed && next_phase >= FirstDecision;
        end
    end

    // The reset switches open on the falling edge in cycle 3, half a cycle
    // ahead of the sampling instant. ladder_rst moves with one input of its
    // gate while the other is steady, and compare only moves while ~clk is
    // already low, so neither output can glitch.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) open_fall <= 1'b0;
        else        open_fall <= open_rise;
    end

    assign ladder_rst = ~(open_rise & open_fall);
    assign cmp_clk    = compare & ~clk;

    // decision register, decision j at bit 12 - j
    logic [Decisions-1:0] decisions;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decisions <= '0;
        end else if (deciding) begin
            decisions[4'd15 - phase] <= cmp;
        end
    end

    // bottom-plate lines, node k set by decision k
    // pb and nb are held inverted so that every flop resets to zero. Verilator
    // starts from zero and sees no reset edge when rst_n starts low, so the
    // cosim shows the hold state before the first clock edge.
    logic [11:1] pb_n;
    logic [11:1] nb_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pa   <= '0;
            pb_n <= '0;
            na   <= '0;
            nb_n <= '0;
        end else if (frame_start) begin
            pa   <= '0;
            pb_n <= '0;
            na   <= '0;
            nb_n <= '0;
        end else begin
            for (int k = 1; k <= Nodes; k++) begin
                if (active && phase == LastTrack + 4'(k)) begin
                    pa[k]   <= cmp;
                    pb_n[k] <= ~cmp;
                    na[k]   <= ~cmp;
                    nb_n[k] <= cmp;
                end
            end
        end
    end

    assign pb = ~pb_n;
    assign nb = ~nb_n;

    // weighted sum, rounded half up and saturated
    logic signed [SumBits-1:0] sum;
    logic signed [SumBits-1:0] rounded;
    logic        [9:0]         code_next;

    always_comb begin
        sum = SumBits'(signed'(offset));
        for (int j = 1; j <= Decisions; j++) begin
            if (decisions[Decisions-j]) begin
                sum = sum + SumBits'(weights[WeightBits*(j-1) +: WeightBits]);
            end
        end
    end

    assign rounded = (sum + SumBits'(8)) >>> 4;

    assign code_next = rounded < 0               ? 10'd0
                     : rounded > SumBits'(1023) ? 10'd1023
                     : rounded[9:0];

    // result strobe at the edge that starts cycle 1
    logic complete;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            complete <= 1'b0;
            valid    <= 1'b0;
            code     <= '0;
            raw      <= '0;
        end else begin
            if (active && phase == 4'd15) complete <= 1'b1;
            valid <= 1'b0;
            if (complete && active && phase == 4'd0) begin
                valid <= 1'b1;
                code  <= code_next;
                raw   <= decisions;
            end
        end
    end

endmodule
