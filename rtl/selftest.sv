// Production self-test sequencer for the Bunlo load sink and output window.

// ngspice runs this module in d_cosim, which advances Icarus in whole precision steps and can
// step back by up to a nanosecond after an edge. A 10 ns precision keeps that inside one step.
`timescale 10ns / 10ns

module selftest (
    input  logic       CLK,
    input  logic       TM,
    input  logic       OKH,
    input  logic       OKL,
    output logic [3:0] CODE,
    output logic       PASS,
    output logic       DONE,
    output logic [3:0] FAIL
);

    localparam logic [2:0] WAIT_LAST = 3'd3;    // four clocks after TM is synchronised
    localparam logic [2:0] SLOT_LAST = 3'd4;    // five clocks a code

    typedef enum logic [1:0] {
        WAIT,
        STEP,
        JUDGE,
        STOP
    } state_t;

    // TM SYNCHRONISER
    // Asserts asynchronously with TM low and releases on the second clock.
    logic tm_meta, tm_sync;

    always_ff @(posedge CLK or negedge TM) begin
        if (!TM) begin
            tm_meta <= 1'b0;
            tm_sync <= 1'b0;
        end else begin
            tm_meta <= 1'b1;
            tm_sync <= tm_meta;
        end
    end

    // WINDOW SYNCHRONISERS
    logic [1:0] window_meta, window_sync;

    always_ff @(posedge CLK or negedge tm_sync) begin
        if (!tm_sync) begin
            window_meta <= 2'b00;
            window_sync <= 2'b00;
        end else begin
            window_meta <= {OKH, OKL};
            window_sync <= window_meta;
        end
    end

    wire window_ok = &window_sync;

    // SEQUENCER
    state_t     state;
    logic [2:0] count;       // clocks spent in the wait or the current slot
    logic       last_ok;     // window sample of the last code stepped through

    always_ff @(posedge CLK or negedge tm_sync) begin
        if (!tm_sync) begin
            state   <= WAIT;
            count   <= '0;
            CODE    <= '0;
            last_ok <= 1'b0;
            PASS    <= 1'b0;
            DONE    <= 1'b0;
            FAIL    <= '0;
        end else begin
            case (state)
                WAIT: begin
                    if (count == WAIT_LAST) begin
                        state <= STEP;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // The sample at the end of a slot sees the window as it was two
                // clocks earlier, three clocks after the code changed.
                STEP: begin
                    if (count == SLOT_LAST) begin
                        count <= '0;
                        if (window_ok && CODE != 4'hf) begin
                            CODE <= CODE + 1'b1;
                        end else begin
                            state   <= JUDGE;
                            last_ok <= window_ok;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                JUDGE: begin
                    state <= STOP;
                    DONE  <= 1'b1;
                    PASS  <= last_ok;
                    FAIL  <= last_ok ? 4'h0 : CODE;
                end

                default: ;
            endcase
        end
    end

endmodule
