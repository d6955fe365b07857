// Real-number model of the UMAREL modulator, which converts once on every
// rising clk edge with all values in units of vref. The input is a coherent
// sine made inside the model, and the block parameters are read from a file of
// name-value lines (+params=FILE), where a missing name keeps its ideal value.
// rst or pd clears every state and reseeds the noise, so rst must last at least
// one clk edge, and the first edge after its release is cycle 0 on bank A.
`timescale 1ns / 1ps

module umarel_model (
    input  logic clk,
    input  logic pd,
    input  logic rst,
    output logic dout
);

    localparam real FS = 1.82e6;
    localparam real PI = 3.141592653589793;
    localparam real TONE_GRID = 2.0 ** -20;

    // resonator 1
    real r1_ci_a = 30.0, r1_ci_b = 30.0, r1_c2_a = 60.0, r1_c2_b = 60.0;
    real r1_in = 15.0, r1_dac = 15.0;
    real r1_hold_error = 0.0, r1_residual = 0.0, r1_drive = 0.0, r1_noise = 0.0;

    // resonator 2
    real r2_ci_a = 30.0, r2_ci_b = 30.0, r2_c2_a = 60.0, r2_c2_b = 60.0;
    real r2_r1 = 10.0, r2_in_a = 10.0, r2_in_b = 10.0, r2_dac = 10.0;
    real r2_hold_error = 0.0, r2_residual = 0.0, r2_drive = 0.0, r2_noise = 0.0;

    // OTA, input branch, comparator, DAC
    real ota_gain = $bitstoreal(64'h7FF0000000000000);
    real ota_beta = 0.25, ota_swing = 10.0;
    real hd3_k3 = 0.0;
    real cmp_offset = 0.0, cmp_hysteresis = 0.0;
    real dac_pos = 1.0, dac_neg = 1.0;

    // test tone
    real amplitude = 0.5, phase = 0.0, frequency;
    int tone_bin = 16421, points = 65536, seed = 0;

    logic clear, bank_b, decision;
    longint n;
    real u, y1, y2, dac1, dac2;

    function automatic bit is_space(input byte character);
        return character == " " || character == "\t" || character == "\r" || character == "\n";
    endfunction

    task automatic set_parameter(input string name, input real value, input int line_number);
        // Icarus mis-compiles a case on a string, so this is an if chain
        if (name == "r1_ci_a") r1_ci_a = value;
        else if (name == "r1_ci_b") r1_ci_b = value;
        else if (name == "r1_c2_a") r1_c2_a = value;
        else if (name == "r1_c2_b") r1_c2_b = value;
        else if (name == "r1_in") r1_in = value;
        else if (name == "r1_dac") r1_dac = value;
        else if (name == "r1_hold_error") r1_hold_error = value;
        else if (name == "r1_residual") r1_residual = value;
        else if (name == "r1_drive") r1_drive = value;
        else if (name == "r1_noise") r1_noise = value;
        else if (name == "r2_ci_a") r2_ci_a = value;
        else if (name == "r2_ci_b") r2_ci_b = value;
        else if (name == "r2_c2_a") r2_c2_a = value;
        else if (name == "r2_c2_b") r2_c2_b = value;
        else if (name == "r2_r1") r2_r1 = value;
        else if (name == "r2_in_a") r2_in_a = value;
        else if (name == "r2_in_b") r2_in_b = value;
        else if (name == "r2_dac") r2_dac = value;
        else if (name == "r2_hold_error") r2_hold_error = value;
        else if (name == "r2_residual") r2_residual = value;
        else if (name == "r2_drive") r2_drive = value;
        else if (name == "r2_noise") r2_noise = value;
        else if (name == "ota_gain") ota_gain = value;
        else if (name == "ota_beta") ota_beta = value;
        else if (name == "ota_swing") ota_swing = value;
        else if (name == "hd3_k3") hd3_k3 = value;
        else if (name == "cmp_offset") cmp_offset = value;
        else if (name == "cmp_hysteresis") cmp_hysteresis = value;
        else if (name == "dac_pos") dac_pos = value;
        else if (name == "dac_neg") dac_neg = value;
        else $fatal(1, "umarel_model: line %0d: unknown parameter '%s'", line_number, name);
    endtask

    task automatic read_parameters(input string path);
        int file, line_number, fields, cut;
        string line, name, text, extra;
        real value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "umarel_model: cannot open parameter file '%s'", path);

        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;

            // drop the comment
            cut = line.len();
            for (int k = 0; k < line.len(); k++)
                if (line[k] == "#" && cut == line.len())
                    cut = k;
            line = line.substr(0, cut - 1);

            fields = 0;
            for (int k = 0; k < line.len(); k++)
                if (!is_space(line[k]))
                    fields = 1;
            if (fields == 0)
                continue;

            fields = $sscanf(line, "%s %s %s", name, text, extra);
            if (fields != 2)
                $fatal(1, "umarel_model: line %0d of '%s' is not 'name value': %s", line_number, path, line);

            if (text == "inf" || text == "ideal")
                value = $bitstoreal(64'h7FF0000000000000);
            else if ($sscanf(text, "%f%s", value, extra) != 1)
                $fatal(1, "umarel_model: line %0d of '%s': '%s' is not a number", line_number, path, text);

            set_parameter(name, value, line_number);
        end
        $fclose(file);
    endtask

    initial begin
        string path;

        if ($value$plusargs("params=%s", path))
            read_parameters(path);
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("phase=%f", phase));
        void'($value$plusargs("bin=%d", tone_bin));
        void'($value$plusargs("points=%d", points));
        void'($value$plusargs("seed=%d", seed));
        frequency = tone_bin * FS / points;
    end

    assign clear = rst | pd;

    // cycle count and bank parity
    always @(posedge clk or posedge clear) begin
        if (clear) begin
            n      <= 0;
            bank_b <= 1'b0;
        end else begin
            n      <= n + 1;
            bank_b <= ~bank_b;
        end
    end

    // Round the tone to a grid of 2^-20 as umarel.loop.tone does, because a
    // sine that differs in its last bit between maths libraries can flip a decision.
    assign u = clear ? 0.0
        : $floor(amplitude * $sin(2.0 * PI * frequency / FS * n + phase) / TONE_GRID + 0.5) * TONE_GRID;

    resonator #(
        .DELAYED_INPUT(1'b0),
        .STREAM(1)
    ) resonator1 (
        .clk,
        .clear,
        .bank_b,
        .u,
        .stage(0.0),
        .dac(dac1),
        .ci_a(r1_ci_a),
        .ci_b(r1_ci_b),
        .c2_a(r1_c2_a),
        .c2_b(r1_c2_b),
        .c_stage(0.0),
        .c_in_a(r1_in),
        .c_in_b(r1_in),
        .c_dac(r1_dac),
        .hold_error(r1_hold_error),
        .residual(r1_residual),
        .drive(r1_drive),
        .noise_rms(r1_noise),
        .k3(hd3_k3),
        .ota_gain,
        .ota_beta,
        .ota_swing,
        .seed,
        .y(y1)
    );

    resonator #(
        .DELAYED_INPUT(1'b1),
        .STREAM(2)
    ) resonator2 (
        .clk,
        .clear,
        .bank_b,
        .u,
        .stage(y1),
        .dac(dac2),
        .ci_a(r2_ci_a),
        .ci_b(r2_ci_b),
        .c2_a(r2_c2_a),
        .c2_b(r2_c2_b),
        .c_stage(r2_r1),
        .c_in_a(r2_in_a),
        .c_in_b(r2_in_b),
        .c_dac(r2_dac),
        .hold_error(r2_hold_error),
        .residual(r2_residual),
        .drive(r2_drive),
        .noise_rms(r2_noise),
        .k3(hd3_k3),
        .ota_gain,
        .ota_beta,
        .ota_swing,
        .seed,
        .y(y2)
    );

    comparator quantizer (
        .clk,
        .clear,
        .y(y2),
        .offset(cmp_offset),
        .hysteresis(cmp_hysteresis),
        .decision
    );

    dac feedback (
        .clk,
        .clear,
        .decision,
        .level_pos(dac_pos),
        .level_neg(dac_neg),
        .dac1,
        .dac2
    );

    assign dout = decision & ~pd;

endmodule
