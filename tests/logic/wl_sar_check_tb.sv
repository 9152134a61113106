`timescale 1ns / 1ps

module wl_sar_check_tb;

    localparam real Period = 62.5;
    localparam real Quarter = Period / 4;
    localparam int Fraction = 16;
    localparam int MaxFrames = 64;
    localparam int ShownMisses = 100;
    localparam real Edge = 0.31;

    // The model sums its ladder in another order, so a residue this close
    // to zero may be decided either way there. Such an input is a miss.
    localparam real Tie = 1e-12;

    logic             clk;
    logic             rst_n;
    real              vin;
    logic [12*14-1:0] weights;
    logic [14:0]      offset;
    logic [9:0]       code;
    logic [11:0]      raw;
    logic             valid;

    wl_adc_model converter (
        .clk    (clk),
        .rst_n  (rst_n),
        .vin    (vin),
        .weights(weights),
        .offset (offset),
        .code   (code),
        .raw    (raw),
        .valid  (valid)
    );

    // logic ports inside the model
    wire        sample     = converter.logic_core.sample;
    wire        ladder_rst = converter.logic_core.ladder_rst;
    wire        cmp_clk    = converter.logic_core.cmp_clk;
    wire        cmp        = converter.logic_core.cmp;
    wire [11:1] pa         = converter.logic_core.pa;
    wire [11:1] pb         = converter.logic_core.pb;
    wire [11:1] na         = converter.logic_core.na;
    wire [11:1] nb         = converter.logic_core.nb;

    // tally
    int failures;
    int checks;

    task automatic check(input logic ok, input string message);
        checks++;
        if (ok !== 1'b1) begin
            failures++;
            if (failures <= ShownMisses) $display("miss at %0.2f ns: %s", $realtime, message);
        end
    endtask

    // model parameters, as the model read them
    real step_one [1:11];
    real step_zero[1:11];
    real gain;
    real input_offset;

    task automatic take_parameters;
        if (converter.ktc_on != 0 || converter.comparator_on != 0)
            $fatal(1, "wl_sar_check_tb: the model's noise is on, and the decisions can only be predicted without it");
        for (int k = 1; k <= 11; k++) begin
            step_one[k]  = converter.step_one[k];
            step_zero[k] = converter.step_zero[k];
        end
        gain         = converter.gain;
        input_offset = converter.input_offset;
    endtask

    // pins
    int bringup_weights[1:12];
    int bringup_offset;
    int pin_weights[1:12];
    int pin_offset;

    task automatic read_pins(input string path);
        int file;
        int value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "wl_sar_check_tb: cannot open %s", path);
        for (int j = 1; j <= 12; j++) begin
            if ($fscanf(file, "%d", value) != 1 || value < 0 || value > 16383)
                $fatal(1, "wl_sar_check_tb: weight %0d missing or outside 0..16383 in %s", j, path);
            bringup_weights[j] = value;
        end
        if ($fscanf(file, "%d", value) != 1 || value < -16384 || value > 16383)
            $fatal(1, "wl_sar_check_tb: offset missing or outside -16384..16383 in %s", path);
        bringup_offset = value;
        $fclose(file);
    endtask

    task automatic drive_pins;
        for (int j = 1; j <= 12; j++) weights[14*(j-1) +: 14] = 14'(pin_weights[j]);
        offset = 15'(pin_offset);
    endtask

    // ideal SAR on the model's steps
    task automatic ideal(input real level, output logic [1:12] decided);
        real residue;

        residue = gain * (level - input_offset);
        for (int j = 1; j <= 12; j++) begin
            check(residue <= -Tie || residue >= Tie,
                  $sformatf("input %.6f V lies within 1 pV of the threshold of decision %0d and cannot be judged", level, j));
            decided[j] = residue > 0;
            if (j <= 11) residue = decided[j] ? residue - step_one[j] : residue + step_zero[j];
        end
    endtask

    // frame records
    string       set_name;
    real         levels[$];
    logic [1:12] seen  [0:MaxFrames-1];
    logic [1:12] wanted[0:MaxFrames-1];
    int          below;
    int          above;
    int          just_below;
    int          just_above;
    int          halves;

    // result of a frame, read on its valid cycle
    task automatic judge_result(input int frame);
        logic [1:12] decided;
        int          total;
        int          rounded;
        int          expected;

        for (int j = 1; j <= 12; j++) decided[j] = raw[12 - j];
        check(decided === seen[frame],
              $sformatf("%s frame %0d: raw %b, decisions on cmp %b", set_name, frame, raw, seen[frame]));

        total = pin_offset;
        for (int j = 1; j <= 12; j++) if (decided[j]) total += pin_weights[j];
        rounded = int'($floor(total / real'(Fraction) + 0.5));
        expected = rounded < 0 ? 0 : rounded > 1023 ? 1023 : rounded;
        check(code === 10'(expected),
              $sformatf("%s frame %0d: code %0d, expected %0d from a sum of %0d steps", set_name, frame, code, expected, total));

        if (rounded < 0) below++;
        if (rounded > 1023) above++;
        if (rounded == -1) just_below++;
        if (rounded == 1024) just_above++;
        if (total >= 0 && total % Fraction == Fraction / 2 && rounded <= 1023) halves++;
    endtask

    // state of the ladder lines in a cycle of a frame
    task automatic judge_lines(input int frame, input int cycle, input string where);
        logic [11:1] want_pa;
        logic [11:1] want_pb;
        logic [11:1] want_na;
        logic [11:1] want_nb;

        want_pa = '0;
        want_pb = '1;
        want_na = '0;
        want_nb = '1;
        for (int k = 1; k <= 11 && k <= cycle - 4; k++) begin
            if (seen[frame][k]) begin
                want_pa[k] = 1'b1;
                want_nb[k] = 1'b0;
            end else begin
                want_pb[k] = 1'b0;
                want_na[k] = 1'b1;
            end
        end
        check({pa, pb, na, nb} === {want_pa, want_pb, want_na, want_nb},
              $sformatf("%s: pa %b pb %b na %b nb %b, expected pa %b pb %b na %b nb %b",
                        where, pa, pb, na, nb, want_pa, want_pb, want_na, want_nb));
    endtask

    // sample, ladder_rst, cmp_clk and valid against the frame table
    task automatic judge_controls(input logic running, input int frame, input int cycle, input logic low_half,
                                  input string where);
        logic want_sample;
        logic want_ladder_rst;
        logic want_cmp_clk;
        logic want_valid;

        want_sample     = running && cycle <= 3;
        want_ladder_rst = !running || cycle <= 2 || (cycle == 3 && !low_half);
        want_cmp_clk    = running && low_half && cycle >= 4;
        want_valid      = running && frame >= 1 && cycle == 1;
        check(sample === want_sample, $sformatf("%s: sample %b, expected %b", where, sample, want_sample));
        check(ladder_rst === want_ladder_rst, $sformatf("%s: ladder_rst %b, expected %b", where, ladder_rst, want_ladder_rst));
        check(cmp_clk === want_cmp_clk, $sformatf("%s: cmp_clk %b, expected %b", where, cmp_clk, want_cmp_clk));
        check(valid === want_valid, $sformatf("%s: valid %b, expected %b", where, valid, want_valid));
    endtask

    // strobes within a frame
    int cmp_clk_rises;
    int sample_falls;
    int ladder_rst_falls;

    always @(posedge cmp_clk) cmp_clk_rises++;
    always @(negedge sample) sample_falls++;
    always @(negedge ladder_rst) ladder_rst_falls++;

    task automatic judge_strobes(input int rises, input int falls, input string where);
        check(cmp_clk_rises == rises && sample_falls == falls && ladder_rst_falls == falls,
              $sformatf("%s: %0d cmp_clk rises, %0d sample falls, %0d ladder_rst falls, expected %0d, %0d and %0d",
                        where, cmp_clk_rises, sample_falls, ladder_rst_falls, rises, falls, falls));
        cmp_clk_rises = 0;
        sample_falls = 0;
        ladder_rst_falls = 0;
    endtask

    // activity record of every net in the logic
    string vcd_path;

    task automatic start_dump;
        $dumpfile(vcd_path);
        $dumpvars(0, converter.logic_core);
    endtask

    // one set of pins: reset, release, then a frame for each level and one more for the last result
    task automatic run_set(input string name, input logic dump);
        int          count;
        int          frame;
        int          cycle;
        string       where;
        logic [1:12] decided;

        set_name = name;
        count = levels.size();
        if (count + 1 > MaxFrames) $fatal(1, "wl_sar_check_tb: %0d levels in set %s", count, name);

        // reset lands mid-frame, in the high half of a cycle
        @(posedge clk);
        #(Quarter);
        rst_n = 1'b0;
        drive_pins();
        if (dump) start_dump();

        // a few unit delays of the routed netlist's cells before the lines clear
        #5;
        judge_controls(1'b0, 0, 0, 1'b0, {name, ", reset"});
        judge_lines(0, 0, {name, ", reset"});
        repeat (3) begin
            @(negedge clk);
            #(Quarter);
            judge_controls(1'b0, 0, 0, 1'b1, {name, ", reset"});
            judge_lines(0, 0, {name, ", reset"});
            @(posedge clk);
            #(Quarter);
            judge_controls(1'b0, 0, 0, 1'b0, {name, ", reset"});
            judge_lines(0, 0, {name, ", reset"});
        end

        // release, and the cycle before the first frame
        #3;
        rst_n = 1'b1;
        cmp_clk_rises = 0;
        sample_falls = 0;
        ladder_rst_falls = 0;
        @(negedge clk);
        #(Quarter);
        judge_controls(1'b0, 0, 0, 1'b1, {name, ", released"});
        judge_lines(0, 0, {name, ", released"});
        @(posedge clk);
        #(Quarter);
        judge_controls(1'b0, 0, 0, 1'b0, {name, ", before frame 0"});
        judge_lines(0, 0, {name, ", before frame 0"});
        @(negedge clk);
        #(Quarter);
        judge_controls(1'b0, 0, 0, 1'b1, {name, ", before frame 0"});
        judge_lines(0, 0, {name, ", before frame 0"});

        // one more frame brings out the last result, and stops after its cycle 9
        for (int index = 0; index < 16 * count + 10; index++) begin
            frame = index / 16;
            cycle = index % 16;
            where = $sformatf("%s frame %0d cycle %0d", name, frame, cycle);
            @(posedge clk);

            // decision captured at this edge
            if (cycle >= 5) begin
                seen[frame][cycle - 4] = cmp;
            end else if (cycle == 0 && frame >= 1) begin
                seen[frame - 1][12] = cmp;
                check(seen[frame - 1] === wanted[frame - 1],
                      $sformatf("%s frame %0d: decisions %b, an ideal SAR on the model's steps gives %b for %.6f V",
                                name, frame - 1, seen[frame - 1], wanted[frame - 1], levels[frame - 1]));
            end

            // next input, held through the frame
            if (cycle == 0) begin
                #1;
                vin = levels[frame < count ? frame : count - 1];
                ideal(vin, decided);
                wanted[frame] = decided;
                #(Quarter - 1);
                if (frame == 0) judge_strobes(0, 0, {where, ", strobes before frame 0"});
                else judge_strobes(12, 1, $sformatf("%s frame %0d, strobes", name, frame - 1));
            end else begin
                #(Quarter);
            end

            if (dump && index == 0) $display("activity of set %s: frame 0 starts at %0.2f ns", name, $realtime - Quarter);
            if (dump && index == 16 * count) $display("activity of set %s: frame %0d ends at %0.2f ns", name, count - 1, $realtime - Quarter);

            judge_controls(1'b1, frame, cycle, 1'b0, {where, ", high half"});
            judge_lines(frame, cycle, {where, ", high half"});
            if (cycle == 1 && frame >= 1 && valid === 1'b1) judge_result(frame - 1);

            @(negedge clk);
            #(Quarter);
            judge_controls(1'b1, frame, cycle, 1'b1, {where, ", low half"});
            judge_lines(frame, cycle, {where, ", low half"});
        end
    endtask

    // levels
    task automatic spread(input int count, input real span);
        real position;

        for (int index = 0; index < count; index++) begin
            position = 0.3 + index * 0.6180339887;
            levels.push_back(span * (2 * (position - $floor(position)) - 1));
        end
    endtask

    task automatic short_list;
        levels.delete();
        levels.push_back(Edge);
        levels.push_back(-1.2);
        levels.push_back(1.2);
        levels.push_back(-1.1);
        levels.push_back(1.1);
        levels.push_back(0.0007);
        spread(8, 1.0);
    endtask

    // clock
    initial begin
        clk = 1'b0;
        forever #(Period / 2) clk = ~clk;
    end

    // sets
    string       pins_file;
    logic [1:12] decided;
    int          edge_sum;

    initial begin
        failures = 0;
        checks = 0;
        below = 0;
        above = 0;
        just_below = 0;
        just_above = 0;
        halves = 0;
        rst_n = 1'b0;
        vin = 0;
        weights = '0;
        offset = '0;
        if (!$value$plusargs("pins=%s", pins_file)) $fatal(1, "wl_sar_check_tb: no +pins=FILE");
        if (!$value$plusargs("vcd=%s", vcd_path)) $fatal(1, "wl_sar_check_tb: no +vcd=FILE");
        read_pins(pins_file);

        // the model loads its parameters in its own initial block at time zero
        #0;
        take_parameters();

        // offset near the top of its range, so that most sums saturate at 1023
        short_list();
        for (int j = 1; j <= 12; j++) pin_weights[j] = bringup_weights[j];
        pin_offset = 16000;
        run_set("offset high", 1'b0);

        // most negative offset
        pin_offset = -16384;
        run_set("offset low", 1'b0);

        // offsets that round the first frame's sum to 1024 and to -1, one past each end
        ideal(Edge, decided);
        edge_sum = 0;
        for (int j = 1; j <= 12; j++) if (decided[j]) edge_sum += bringup_weights[j];
        pin_offset = 1024 * Fraction - Fraction / 2 - edge_sum;
        run_set("top edge", 1'b0);
        pin_offset = -Fraction / 2 - 1 - edge_sum;
        run_set("bottom edge", 1'b0);

        // whole-LSB weights and a half-LSB offset put every sum on a half
        for (int j = 1; j <= 12; j++) pin_weights[j] = Fraction * int'($floor(bringup_weights[j] / real'(Fraction) + 0.5));
        pin_offset = Fraction * int'($floor(bringup_offset / real'(Fraction))) + Fraction / 2;
        run_set("halves", 1'b0);

        // largest weights, for the width of the sum
        for (int j = 1; j <= 12; j++) pin_weights[j] = 16384 - j;
        pin_offset = -16384;
        run_set("wide pins", 1'b0);

        // bring-up pins over the whole range, recorded for the power analysis
        levels.delete();
        levels.push_back(-1.2);
        levels.push_back(1.2);
        levels.push_back(-1.1);
        levels.push_back(1.1);
        levels.push_back(-1.08);
        levels.push_back(1.08);
        levels.push_back(0.0003);
        levels.push_back(-0.0003);
        levels.push_back(0.0011);
        levels.push_back(-0.0016);
        spread(24, 1.05);
        for (int j = 1; j <= 12; j++) pin_weights[j] = bringup_weights[j];
        pin_offset = bringup_offset;
        run_set("bring-up", 1'b1);

        // cases of the sum that no frame reached
        check(below > 0, "no sum fell below code 0");
        check(above > 0, "no sum rose above code 1023");
        check(just_below > 0, "no sum rounded to -1");
        check(just_above > 0, "no sum rounded to 1024");
        check(halves > 0, "no sum fell exactly on a half");

        $display("sums below code 0: %0d (%0d at -1), above code 1023: %0d (%0d at 1024), on a half: %0d",
                 below, just_below, above, just_above, halves);
        if (failures > ShownMisses) $display("%0d further misses not shown", failures - ShownMisses);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
