// ------------------------------------------------------------------------------
// pa_ctrl_reset_tb.sv : unknown outputs through power-up and reset
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module pa_ctrl_reset_tb;

localparam real PERIOD       = 41.667;
localparam      RESET_CYCLES = 8;
localparam      RUN_CYCLES   = 4000;
localparam      TIMEOUT_NS   = 400_000;

logic       clk           = 1'bx;
logic       rst_n         = 1'bx;
logic       tx_req        = 1'bx;
logic       carrier_valid = 1'bx;
logic       trim_we       = 1'bx;
logic [2:0] trim_wdata    = 3'bxxx;

logic       sleep, en, ready, lost;
logic [2:0] trim;

int unknown_outputs = 0;
int samples         = 0;
int seed            = 11;

pa_ctrl dut (
    .clk(clk), .rst_n(rst_n), .tx_req(tx_req), .carrier_valid(carrier_valid),
    .trim_we(trim_we), .trim_wdata(trim_wdata),
    .sleep(sleep), .en(en), .trim(trim), .ready(ready), .lost(lost)
);

// ==============================================================================
// Helpers
// ==============================================================================

task automatic count_unknown();
    logic [6:0] outputs = {sleep, en, trim, ready, lost};
    samples++;
    for (int bit_index = 0; bit_index < 7; bit_index++)
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
            unknown_outputs++;
endtask

task automatic clock_edge();
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
endtask

function automatic logic random_bit(int one_in);
    return $unsigned($random(seed)) % one_in == 0;
endfunction

// ==============================================================================
// Power-up, reset and a run with known inputs
// ==============================================================================

initial begin
    #TIMEOUT_NS;
    $display("reset test did not finish in %0d ns", TIMEOUT_NS);
    $fatal(1);
end

initial begin
    // supply ramp: every input unknown, then floating
    #10;
    {clk, tx_req, carrier_valid, trim_we} = 4'bzzzz;
    trim_wdata = 3'bzzz;
    #10;

    // power-on reset asserted while the clock starts and inputs are undefined
    rst_n = 1'b0;
    clk   = 1'b0;
    for (int cycle = 0; cycle < RESET_CYCLES; cycle++) begin
        {tx_req, carrier_valid, trim_we} = cycle % 2 ? 3'bxxx : 3'bzzz;
        trim_wdata = cycle % 2 ? 3'bxxx : 3'bzzz;
        clock_edge();
        count_unknown();
    end

    // inputs settle before the release, which falls mid-cycle
    {tx_req, carrier_valid, trim_we, trim_wdata} = 6'b0;
    clock_edge();
    count_unknown();
    #(PERIOD / 4) rst_n = 1'b1;
    #(PERIOD / 4);
    count_unknown();

    // known random inputs through every state
    for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
        clock_edge();
        count_unknown();
        tx_req        = tx_req ? !random_bit(30) : random_bit(6);
        carrier_valid = carrier_valid ? !random_bit(40) : random_bit(5);
        trim_we       = random_bit(20);
        trim_wdata    = 3'($random(seed));
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
end

endmodule
