// Hayslew gain decoder reset test

`timescale 1ns / 1ps

module gain_decode_reset;

    logic gain1;
    logic gain0;
    logic sel0;
    logic sel6;
    logic sel12;
    logic [2:0] selects;
    logic defined = 1'b0;
    int failures = 0;
    int checks = 0;
    int samples = 0;

    gain_decode dut (
        .gain1(gain1),
        .gain0(gain0),
        .sel0(sel0),
        .sel6(sel6),
        .sel12(sel12)
    );

    // Test a declared vector: Icarus 13 gave a stale 1 from $isunknown of
    // a concatenation of the port bits.
    assign selects = {sel0, sel6, sel12};

    function automatic logic [2:0] expected(input logic [1:0] code);
        if (code[1])
            return 3'b001;
        else if (code[0])
            return 3'b010;
        else
            return 3'b100;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("gain_decode_reset: FAIL at %0t ps: %s", $time, what);
    endtask

    // Sample 50 ps after every input step, so that a glitch-free X between
    // steps is caught as well as one at a step.
    initial begin
        #0.05;
        forever begin
            if (defined) begin
                samples++;
                if ($isunknown(selects))
                    fail($sformatf("unknown output, sel0 sel6 sel12 = %b with code %b%b",
                        selects, gain1, gain0));
            end
            #0.1;
        end
    end

    task automatic apply(input logic [1:0] code);
        {gain1, gain0} = code;
        defined = 1'b1;
        #1;
        check(code);
    endtask

    task automatic check(input logic [1:0] code);
        checks++;
        if ($isunknown(selects))
            fail($sformatf("code %b gives unknown selects %b", code, selects));
        else begin
            if (selects !== expected(code))
                fail($sformatf("code %b gives selects %b, expected %b", code, selects, expected(code)));
            if (!$onehot(selects))
                fail($sformatf("code %b gives selects %b, not one-hot", code, selects));
        end
    endtask

    initial begin
        // start from unknown inputs into each code in turn
        for (int first = 0; first < 4; first++) begin
            defined = 1'b0;
            {gain1, gain0} = 2'bxx;
            #4;
            $display("gain_decode_reset: inputs unknown, selects %b%b%b", sel0, sel6, sel12);
            apply(first[1:0]);

            // step through every transition from here
            for (int from = 0; from < 4; from++)
                for (int to = 0; to < 4; to++) begin
                    apply(from[1:0]);
                    apply(to[1:0]);
                end
            $display("gain_decode_reset: start at code %b done, %0d failures so far", first[1:0], failures);
        end

        // report and set the exit status
        $display("reset_checks = %0d", checks);
        $display("reset_samples = %0d", samples);
        $display("reset_failures = %0d", failures);
        if (failures != 0 || checks == 0 || samples == 0)
            $fatal(1, "gain_decode_reset: %0d failures", failures);
        $finish;
    end

endmodule
