// ------------------------------------------------------------------------------
// pa_ctrl_model.sv : cycle reference model of the controller
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module pa_ctrl_model #(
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

typedef enum {ASLEEP, WAKE, RUN, STOP} phase_t;

phase_t phase;
int     release_edges;
int     phase_edges;
int     valid_edges;
bit     first_stage;
bit     valid;
bit     written;

// ==============================================================================
// One clock of the controller
// ==============================================================================

task automatic advance();
    phase_t from       = phase;
    bit     seen       = valid;
    bit     was_lost   = lost;
    bit     was_loaded = written;

    // trim register, written only while asleep

    // lost flag
    if (from == RUN && tx_req && !seen)
        lost = 1;
    else if (from == ASLEEP && !tx_req)
        lost = 0;

    // burst sequence
    case (from)
        ASLEEP: if (tx_req && !was_lost && was_loaded) phase = WAKE;
        WAKE: begin
            valid_edges = seen ? valid_edges + 1 : 0;
            if (!tx_req)
                phase = ASLEEP;
            else if (valid_edges >= 2)
                phase = RUN;
        end
        RUN:  if (!tx_req || !seen) phase = STOP;
        STOP: if (phase_edges + 1 >= RINGDOWN) phase = ASLEEP;
    endcase

    if (from == ASLEEP && phase == ASLEEP && trim_we) begin
        trim    = trim_wdata;
        written = 1;
    end

    phase_edges = phase == from ? phase_edges + 1 : 0;
    if (phase != WAKE)
        valid_edges = 0;

    // two-register synchroniser
    valid       = first_stage;
    first_stage = carrier_valid;
endtask

// ==============================================================================
// Reset, release and outputs
// ==============================================================================

// the controller leaves reset on the third edge after rst_n rises
always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
        phase         = ASLEEP;
        release_edges = 0;
        phase_edges   = 0;
        valid_edges   = 0;
        first_stage   = 0;
        valid         = 0;
        written       = 0;
        trim          = 3'd4;
        lost          = 0;
    end else if (release_edges < 2) begin
        release_edges++;
    end else begin
        advance();
    end

    sleep = phase == ASLEEP;
    en    = phase == RUN;
    ready = phase == RUN && phase_edges >= SETTLE;
end

endmodule
