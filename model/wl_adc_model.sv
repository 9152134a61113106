`timescale 1ns / 1ps

// Real-number model of the analog core around the same wl_sar. Every
// parameter is read from a file of "name value" lines that the model bench
// writes from its block runs (volts, ohms, farads, kelvin).
module wl_adc_model (
    input  logic             clk,
    input  logic             rst_n,
    input  real              vin,
    input  logic [12*14-1:0] weights,
    input  logic [14:0]      offset,
    output logic [9:0]       code,
    output logic [11:0]      raw,
    output logic             valid
);

    localparam real Boltzmann = 1.380649e-23;

    // $dist_normal returns integers, so unit deviates are drawn in millionths
    localparam int Million = 1000000;

    // parameters from the block runs
    real r_source;
    real r_on;
    real c_sampled;
    real temperature;
    real gain;
    real input_offset;
    real comparator_noise;
    real step_one [1:11];
    real step_zero[1:11];

    // noise switches and seeds
    int  ktc_on;
    int  comparator_on;
    int  ktc_seed;
    int  comparator_seed;

    task automatic load(input string path);
        int    file;
        int    found;
        int    node;
        string name;
        real   value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "wl_adc_model: cannot open %s", path);
        found = 0;
        while ($fscanf(file, "%s %f", name, value) == 2) begin
            found++;
            if ($sscanf(name, "step_one%d", node) == 1 && node >= 1 && node <= 11) step_one[node] = value;
            else if ($sscanf(name, "step_zero%d", node) == 1 && node >= 1 && node <= 11) step_zero[node] = value;
            else if (name == "r_source") r_source = value;
            else if (name == "r_on") r_on = value;
            else if (name == "c_sampled") c_sampled = value;
            else if (name == "temperature") temperature = value;
            else if (name == "gain") gain = value;
            else if (name == "input_offset") input_offset = value;
            else if (name == "comparator_noise") comparator_noise = value;
            else if (name == "ktc_on") ktc_on = int'(value);
            else if (name == "comparator_on") comparator_on = int'(value);
            else if (name == "ktc_seed") ktc_seed = int'(value);
            else if (name == "comparator_seed") comparator_seed = int'(value);
            else $fatal(1, "wl_adc_model: unknown parameter %s in %s", name, path);
        end
        if (!$feof(file)) $fatal(1, "wl_adc_model: unreadable line after %0d parameters in %s", found, path);
        $fclose(file);

        // 7 scalars, 4 noise settings and 22 steps
        if (found != 33) $fatal(1, "wl_adc_model: %0d parameters in %s, expected 33", found, path);
        if (r_on <= 0 || c_sampled <= 0 || gain <= 0 || temperature <= 0 || comparator_noise < 0)
            $fatal(1, "wl_adc_model: a resistance, capacitance, gain or temperature is not positive in %s", path);
    endtask

    string parameter_file;

    initial begin
        if (!$value$plusargs("parameters=%s", parameter_file)) $fatal(1, "wl_adc_model: no +parameters=FILE");
        load(parameter_file);
    end

    // logic
    logic        sample;
    logic        ladder_rst;
    logic        cmp_clk;
    logic        cmp;
    logic [11:1] pa;
    logic [11:1] pb;
    logic [11:1] na;
    logic [11:1] nb;

    wl_sar logic_core (
        .clk       (clk),
        .rst_n     (rst_n),
        .cmp       (cmp),
        .weights   (weights),
        .offset    (offset),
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

    // sampler
    // The input is taken as piecewise linear between its changes, for which
    // first-order tracking has an exact update.
    real tracked;
    real held;
    real last_input;
    real last_time;

    function automatic real track(real output_before, real input_before, real input_after, real seconds);
        real tau;
        real slope;

        tau = (r_source + r_on) * c_sampled;
        if (seconds <= 0) return output_before;
        slope = (input_after - input_before) / seconds;
        return input_after - slope * tau + (output_before - input_before + slope * tau) * $exp(-seconds / tau);
    endfunction

    initial begin
        tracked    = 0;
        held       = 0;
        last_input = 0;
        last_time  = 0;
    end

    always @(vin) begin
        if (sample) tracked = track(tracked, last_input, vin, ($realtime - last_time) * 1e-9);
        last_input = vin;
        last_time  = $realtime;
    end

    // vin is already up to date at the sampling instant, which falls on a
    // clock edge, because sample only moves in the logic's nonblocking updates.
    // sample leaving x as reset takes hold is a negedge too, and is skipped.
    always @(negedge sample) begin
        if (rst_n) begin
            tracked = track(tracked, last_input, last_input, ($realtime - last_time) * 1e-9);
            last_time = $realtime;
            held = tracked;
            if (ktc_on != 0) held += $sqrt(2 * Boltzmann * temperature / c_sampled) * $dist_normal(ktc_seed, 0, Million) / Million;
        end
    end

    always @(posedge sample) begin
        last_input = vin;
        last_time  = $realtime;
    end

    // ladder
    // Each decision moves two driver lines, and each line carries half of
    // the measured differential step of its node.
    function automatic real ladder();
        real top;

        top = 0;
        for (int k = 1; k <= 11; k++) begin
            top -= step_one[k] / 2 * real'(pa[k]);
            top -= step_one[k] / 2 * real'(!nb[k]);
            top += step_zero[k] / 2 * real'(!pb[k]);
            top += step_zero[k] / 2 * real'(na[k]);
        end
        return top;
    endfunction

    // comparator
    real top_plates;

    initial cmp = 1'b0;

    always @(posedge cmp_clk) begin
        top_plates = gain * (held - input_offset) + ladder();
        if (comparator_on != 0) top_plates += comparator_noise * $dist_normal(comparator_seed, 0, Million) / Million;
        cmp <= top_plates > 0;
    end

endmodule
