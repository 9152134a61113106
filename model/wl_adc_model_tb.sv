`timescale 1ns / 1ps

// Model bench: one conversion a frame, written to +record=FILE as
// "samples N" and then one "input raw code" line a conversion. The input
// is a staircase ramp from +start to +stop, a coherent sine of +amplitude
// with +cycles periods in +count conversions, or the DC levels listed in
// +inputs=FILE. The pins (twelve Q10.4 weights, then the offset) are read
// from +pins=FILE.
module wl_adc_model_tb;

    localparam real Period = 62.5;
    localparam real FramePeriod = 16 * Period;
    localparam real SineStep = 2.5;
    localparam real Pi = 3.14159265358979;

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

    // settings
    string stimulus;
    string record_file;
    string pins_file;
    string inputs_file;
    int    count;
    real   start;
    real   stop;
    real   amplitude;
    real   cycles;
    real   levels[$];

    task automatic read_pins(input string path);
        int file;
        int value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "wl_adc_model_tb: cannot open %s", path);
        for (int j = 0; j < 12; j++) begin
            if ($fscanf(file, "%d", value) != 1 || value < 0 || value > 16383)
                $fatal(1, "wl_adc_model_tb: weight %0d missing or outside 0..16383 in %s", j + 1, path);
            weights[14*j +: 14] = 14'(value);
        end
        if ($fscanf(file, "%d", value) != 1 || value < -16384 || value > 16383)
            $fatal(1, "wl_adc_model_tb: offset missing or outside -16384..16383 in %s", path);
        offset = 15'(value);
        $fclose(file);
    endtask

    task automatic read_levels(input string path);
        int  file;
        real value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "wl_adc_model_tb: cannot open %s", path);
        while ($fscanf(file, "%f", value) == 1) levels.push_back(value);
        if (!$feof(file) || levels.size() == 0) $fatal(1, "wl_adc_model_tb: unreadable levels in %s", path);
        $fclose(file);
    endtask

    initial begin
        if (!$value$plusargs("record=%s", record_file)) $fatal(1, "wl_adc_model_tb: no +record=FILE");
        if (!$value$plusargs("pins=%s", pins_file)) $fatal(1, "wl_adc_model_tb: no +pins=FILE");
        if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "wl_adc_model_tb: no +stimulus=");
        read_pins(pins_file);
        if (stimulus == "ramp") begin
            if (!$value$plusargs("count=%d", count) || !$value$plusargs("start=%f", start) ||
                !$value$plusargs("stop=%f", stop) || count < 2)
                $fatal(1, "wl_adc_model_tb: a ramp needs +count (2 or more), +start and +stop");
        end else if (stimulus == "sine") begin
            if (!$value$plusargs("count=%d", count) || !$value$plusargs("amplitude=%f", amplitude) ||
                !$value$plusargs("cycles=%f", cycles) || count < 1)
                $fatal(1, "wl_adc_model_tb: a sine needs +count, +amplitude and +cycles");
        end else if (stimulus == "list") begin
            if (!$value$plusargs("inputs=%s", inputs_file)) $fatal(1, "wl_adc_model_tb: a list needs +inputs=FILE");
            read_levels(inputs_file);
            count = levels.size();
        end else begin
            $fatal(1, "wl_adc_model_tb: unknown stimulus %s", stimulus);
        end
    end

    // clock and reset
    initial begin
        clk = 1'b0;
        forever #(Period / 2) clk = ~clk;
    end

    initial begin
        rst_n = 1'b0;
        #(2 * Period + 10) rst_n = 1'b1;
    end

    // input
    int frame;

    function automatic real level(int index);
        if (stimulus == "ramp") return start + (stop - start) * index / (count - 1);
        if (stimulus == "list") return levels[index];
        return 0;
    endfunction

    initial begin
        vin = 0;
        frame = 0;
        #0;
        if (stimulus == "sine") begin
            forever begin
                vin = amplitude * $sin(2 * Pi * cycles / count * ($realtime / FramePeriod));
                #(SineStep);
            end
        end else begin
            vin = level(0);
        end
    end

    // a staircase input moves as each frame starts to track
    always @(posedge converter.sample) begin
        if (stimulus != "sine" && frame < count) vin = level(frame);
    end

    // record
    real sampled[$];
    int  record;
    int  written;

    // sample leaving x as reset takes hold is also a negedge, and must not count
    always @(negedge converter.sample) begin
        if (rst_n) begin
            sampled.push_back(vin);
            frame++;
        end
    end

    initial begin
        written = 0;
        #1;
        record = $fopen(record_file, "w");
        if (record == 0) $fatal(1, "wl_adc_model_tb: cannot write %s", record_file);
        $fdisplay(record, "samples %0d", count);
    end

    always @(posedge clk) begin
        if (valid) begin
            if (sampled.size() == 0) $fatal(1, "wl_adc_model_tb: a result with no sample behind it");
            $fdisplay(record, "%.9f %b %0d", sampled.pop_front(), raw, code);
            written++;
            if (written == count) begin
                $fclose(record);
                $finish;
            end
        end
    end

endmodule
