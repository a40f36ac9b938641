// Hayslew gain decoder reset test

`timescale 1ns / 1ps

module gain_decode_reset;

    logic gain1;
    logic gain0;
    logic pd;
    logic sel0;
    logic sel6;
    logic sel12;
    logic pdo;
    logic pdb;
    logic [4:0] outputs;
    logic defined = 1'b0;
    int failures = 0;
    int checks = 0;
    int samples = 0;

    gain_decode dut (
        .gain1(gain1),
        .gain0(gain0),
        .pd(pd),
        .sel0(sel0),
        .sel6(sel6),
        .sel12(sel12),
        .pdo(pdo),
        .pdb(pdb)
    );

    // Test a declared vector: Icarus 13 gave a stale 1 from $isunknown of
    // a concatenation of the port bits.
    assign outputs = {sel0, sel6, sel12, pdo, pdb};

    // selects and power-down pair of a state {pd, gain1, gain0}
    function automatic logic [4:0] expected(input logic [2:0] state);
        if (state[2])
            return 5'b001_10;
        else if (state[1])
            return 5'b001_01;
        else if (state[0])
            return 5'b010_01;
        else
            return 5'b100_01;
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
                if ($isunknown(outputs))
                    fail($sformatf("unknown output, sel0 sel6 sel12 pdo pdb = %b with pd %b code %b%b",
                        outputs, pd, gain1, gain0));
            end
            #0.1;
        end
    end

    task automatic apply(input logic [2:0] state);
        {pd, gain1, gain0} = state;
        defined = 1'b1;
        #1;
        check(state);
    endtask

    task automatic check(input logic [2:0] state);
        checks++;
        if ($isunknown(outputs))
            fail($sformatf("pd %b code %b%b gives unknown outputs %b", state[2], state[1], state[0], outputs));
        else begin
            if (outputs !== expected(state))
                fail($sformatf("pd %b code %b%b gives sel0 sel6 sel12 pdo pdb %b, expected %b",
                    state[2], state[1], state[0], outputs, expected(state)));
            if (!$onehot(outputs[4:2]))
                fail($sformatf("pd %b code %b%b gives selects %b, not one-hot",
                    state[2], state[1], state[0], outputs[4:2]));
            if (pdo === pdb)
                fail($sformatf("pd %b gives pdo %b and pdb %b, not complementary", state[2], pdo, pdb));
        end
    endtask

    initial begin
        // start from unknown inputs into each state in turn
        for (int first = 0; first < 8; first++) begin
            defined = 1'b0;
            {pd, gain1, gain0} = 3'bxxx;
            #4;
            $display("gain_decode_reset: inputs unknown, outputs %b", outputs);
            apply(first[2:0]);

            // step through every transition from here
            for (int from = 0; from < 8; from++)
                for (int to = 0; to < 8; to++) begin
                    apply(from[2:0]);
                    apply(to[2:0]);
                end
            $display("gain_decode_reset: start at pd %b code %b%b done, %0d failures so far",
                first[2], first[1], first[0], failures);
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
