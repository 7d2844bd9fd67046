// Reset test of the self-test controller from unknown register contents.
`timescale 1ns / 1ns

module selftest_reset_tb;

    localparam int HALF_PERIOD = 5000;   // 100 kHz
    localparam int LOW_CLOCKS = 12;
    localparam int HIGH_CLOCKS = 100;

    logic       CLK = 1'b0;
    logic       TM;
    logic       OKH, OKL;
    logic [3:0] CODE;
    logic       PASS, DONE;
    logic [3:0] FAIL;

    selftest dut (.*);

    always #HALF_PERIOD CLK = ~CLK;

    // CHECK
    // Outputs are sampled on the falling edge, away from the edge that moves them.
    int  unknown_outputs = 0;
    int  checked_clocks = 0;
    bit  checking = 1'b0;
    wire [9:0] outputs = {CODE, PASS, DONE, FAIL};

    always @(negedge CLK) begin
        if (checking) begin
            checked_clocks++;
            foreach (outputs[bit_index]) begin
                if ($isunknown(outputs[bit_index])) begin
                    unknown_outputs++;
                    $display("unknown output bit %0d at %0t ns, TM %b: CODE %b PASS %b DONE %b FAIL %b",
                             bit_index, $time, TM, CODE, PASS, DONE, FAIL);
                end
            end
        end
    end

    task automatic low_phase(input int clocks);
        TM = 1'b0;
        repeat (2) @(posedge CLK);
        checking = 1'b1;
        repeat (clocks - 2) @(posedge CLK);
    endtask

    task automatic high_phase(input int clocks);
        #HALF_PERIOD TM = 1'b1;
        repeat (clocks) @(posedge CLK);
    endtask

    // SEQUENCE
    // TM and the window stay unknown for a few clocks after power-up, and the window is still
    // unknown while TM is low.
    initial begin
        TM = 1'bx;
        OKH = 1'bx;
        OKL = 1'bx;
        repeat (3) @(posedge CLK);
        #1000;
        low_phase(LOW_CLOCKS);

        OKH = 1'b1;
        OKL = 1'b1;
        high_phase(HIGH_CLOCKS);

        // Drop TM in the middle of a failing run and raise it again.
        OKL = 1'b0;
        #1000;
        TM = 1'b0;
        repeat (LOW_CLOCKS) @(posedge CLK);
        OKL = 1'b1;
        high_phase(40);
        #1000;
        low_phase(LOW_CLOCKS);

        checking = 1'b0;
        $display("checked_clocks = %0d", checked_clocks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
