// ------------------------------------------------------------------------------
// pa_ctrl.sv : burst sequencer and trim register of the PA
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module pa_ctrl #(
    parameter SETTLE   = 2,
    parameter RINGDOWN = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       tx_req,
    input  logic       carrier_valid,
    input  logic       trim_we,
    input  logic [2:0] trim_wdata,
    output logic       sleep,
    output logic       en,
    output logic [2:0] trim,
    output logic       ready,
    output logic       lost
);

localparam logic [1:0] ASLEEP = 2'd0;
localparam logic [1:0] WAKE   = 2'd1;
localparam logic [1:0] RUN    = 2'd2;
localparam logic [1:0] STOP   = 2'd3;

localparam COUNT_MAX  = SETTLE > RINGDOWN ? SETTLE : RINGDOWN;
localparam COUNT_BITS = $clog2(COUNT_MAX + 1);

localparam logic [2:0] TRIM_RESET = 3'd4;

// ==============================================================================
// Synchronisers
// ==============================================================================

// reset release
logic [1:0] reset_sync;
logic       reset_n;

always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

assign reset_n = reset_sync[1];

// carrier valid
logic [1:0] carrier_sync;
logic       valid;

always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) carrier_sync <= 2'b00;
    else          carrier_sync <= {carrier_sync[0], carrier_valid};

assign valid = carrier_sync[1];

// ==============================================================================
// Burst sequence
// ==============================================================================

logic [1:0]            state;
logic [1:0]            next;
logic [COUNT_BITS-1:0] count;
logic                  qualified;
logic                  written;

always_comb begin
    next = state;
    case (state)
        ASLEEP: if (tx_req && !lost && written)         next = WAKE;
        WAKE:   if (!tx_req)                            next = ASLEEP;
                else if (valid && qualified)            next = RUN;
        RUN:    if (!tx_req || !valid)                  next = STOP;
        STOP:   if (count == COUNT_BITS'(RINGDOWN - 1)) next = ASLEEP;
    endcase
end

// count restarts on every state change and holds at its top, and
// qualified holds valid from the last edge in WAKE
always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
        state     <= ASLEEP;
        count     <= '0;
        qualified <= 1'b0;
    end else begin
        state     <= next;
        count     <= next != state                   ? '0
                   : count == COUNT_BITS'(COUNT_MAX) ? count
                   :                                   count + 1'b1;
        qualified <= state == WAKE && valid;
    end

// outputs, registered from the next state
always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
        sleep <= 1'b1;
        en    <= 1'b0;
        ready <= 1'b0;
    end else begin
        sleep <= next == ASLEEP;
        en    <= next == RUN;
        ready <= next == RUN && state == RUN && count >= COUNT_BITS'(SETTLE - 1);
    end

// lost carrier
always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                               lost <= 1'b0;
    else if (state == RUN && tx_req && !valid)  lost <= 1'b1;
    else if (state == ASLEEP && !tx_req)        lost <= 1'b0;

// ==============================================================================
// Trim register
// ==============================================================================

always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
        trim    <= TRIM_RESET;
        written <= 1'b0;
    end else if (state == ASLEEP && next == ASLEEP && trim_we) begin
        trim    <= trim_wdata;
        written <= 1'b1;
    end

endmodule
