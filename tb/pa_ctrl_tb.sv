// ------------------------------------------------------------------------------
// pa_ctrl_tb.sv : self-checking logic bench of the controller
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module pa_ctrl_tb;

localparam      SETTLE        = 2;
localparam      RINGDOWN      = 2;
localparam real PERIOD        = 41.667;
localparam      RANDOM_CYCLES = 40000;
localparam      TIMEOUT_NS    = 2_500_000;

logic       clk           = 1'b0;
logic       rst_n         = 1'b1;
logic       tx_req        = 1'b0;
logic       carrier_valid = 1'b0;
logic       trim_we       = 1'b0;
logic [2:0] trim_wdata    = 3'd0;

logic       sleep, en, ready, lost;
logic [2:0] trim;
logic       model_sleep, model_en, model_ready, model_lost;
logic [2:0] model_trim;

int failures = 0;
int checks   = 0;
int cycles   = 0;
int bursts   = 0;
int losses   = 0;
int seed     = 7;

always #(PERIOD / 2) clk = ~clk;

// counts
always @(posedge clk)  cycles++;
always @(posedge en)   bursts++;
always @(posedge lost) losses++;

// ==============================================================================
// Controller, reference model and macro pins
// ==============================================================================

pa_ctrl #(.SETTLE(SETTLE), .RINGDOWN(RINGDOWN)) dut (
    .clk(clk), .rst_n(rst_n), .tx_req(tx_req), .carrier_valid(carrier_valid),
    .trim_we(trim_we), .trim_wdata(trim_wdata),
    .sleep(sleep), .en(en), .trim(trim), .ready(ready), .lost(lost)
);

pa_ctrl_model #(.SETTLE(SETTLE), .RINGDOWN(RINGDOWN)) model (
    .clk(clk), .rst_n(rst_n), .tx_req(tx_req), .carrier_valid(carrier_valid),
    .trim_we(trim_we), .trim_wdata(trim_wdata),
    .sleep(model_sleep), .en(model_en), .trim(model_trim), .ready(model_ready), .lost(model_lost)
);

macro_pins #(.SETTLE(SETTLE), .RINGDOWN(RINGDOWN)) pins (
    .clk(clk), .rst_n(rst_n), .sleep(sleep), .en(en), .trim(trim), .ready(ready)
);

// ==============================================================================
// Checks
// ==============================================================================

task automatic fail(string what);
    failures++;
    if (failures <= 40)
        $display("%t  %s", $realtime, what);
endtask

task automatic compare(string name, logic [2:0] actual, logic [2:0] wanted);
    checks++;
    if (actual !== wanted)
        fail($sformatf("%s is %0d, model %0d", name, actual, wanted));
endtask

// outputs against the model, mid-cycle
always @(negedge clk) begin
    compare("sleep", sleep, model_sleep);
    compare("en",    en,    model_en);
    compare("trim",  trim,  model_trim);
    compare("ready", ready, model_ready);
    compare("lost",  lost,  model_lost);
end

task automatic expect_pins(logic want_sleep, logic want_en, logic want_ready, string what);
    checks++;
    if ({sleep, en, ready} !== {want_sleep, want_en, want_ready})
        fail($sformatf("%s: sleep en ready %b%b%b, expected %b%b%b",
                       what, sleep, en, ready, want_sleep, want_en, want_ready));
endtask

task automatic expect_lost(logic wanted, string what);
    checks++;
    if (lost !== wanted)
        fail($sformatf("%s: lost %b, expected %b", what, lost, wanted));
endtask

task automatic expect_trim(logic [2:0] wanted, string what);
    checks++;
    if (trim !== wanted)
        fail($sformatf("%s: trim %b, expected %b", what, trim, wanted));
endtask

// ==============================================================================
// Stimulus helpers
// ==============================================================================

// synchronous inputs change 1 ns after an edge
task automatic cycle(int count = 1);
    repeat (count) @(posedge clk);
    #1;
endtask

task automatic step(logic want_sleep, logic want_en, logic want_ready, string what);
    cycle();
    expect_pins(want_sleep, want_en, want_ready, what);
endtask

task automatic restart();
    rst_n         = 1'b0;
    tx_req        = 1'b0;
    carrier_valid = 1'b0;
    trim_we       = 1'b0;
    cycle(2);
    rst_n = 1'b1;
    cycle(2);
    expect_pins(1, 0, 0, "after reset");
    expect_trim(3'd4, "after reset");
    expect_lost(0, "after reset");
endtask

task automatic write_trim(logic [2:0] code);
    trim_wdata = code;
    trim_we    = 1'b1;
    cycle();
    trim_we    = 1'b0;
endtask

// from asleep, with the carrier valid long enough, to ready
task automatic burst_to_ready(string what);
    tx_req = 1'b1;
    step(0, 0, 0, {what, ": wake"});
    step(0, 0, 0, {what, ": valid seen once"});
    step(0, 1, 0, {what, ": run"});
    repeat (SETTLE - 1)
        step(0, 1, 0, {what, ": settling"});
    step(0, 1, 1, {what, ": ready"});
endtask

// from the edge that left RUN to asleep
task automatic ring_down(string what);
    repeat (RINGDOWN - 1)
        step(0, 0, 0, {what, ": ring-down"});
    step(1, 0, 0, {what, ": asleep after ring-down"});
endtask

// restart with a written trim code and the carrier valid
task automatic ready_to_burst(logic [2:0] code);
    restart();
    carrier_valid = 1'b1;
    write_trim(code);
    cycle(2);
endtask

// ==============================================================================
// Directed cases
// ==============================================================================

task automatic case_first_write();
    restart();
    carrier_valid = 1'b1;
    tx_req        = 1'b1;
    repeat (20)
        step(1, 0, 0, "burst refused before the first trim write");

    write_trim(3'd6);
    expect_pins(1, 0, 0, "trim write edge");
    expect_trim(3'd6, "first write");
    step(0, 0, 0, "wake after the first write");
    step(0, 0, 0, "valid seen once");
    step(0, 1, 0, "run");
    tx_req = 1'b0;
    step(0, 0, 0, "stop");
    ring_down("first write");
endtask

task automatic case_burst();
    ready_to_burst(3'd5);
    burst_to_ready("burst");
    repeat (10)
        step(0, 1, 1, "run held");

    tx_req = 1'b0;
    step(0, 0, 0, "stop on tx_req low");
    ring_down("burst");
    expect_lost(0, "burst ended by tx_req");
    expect_trim(3'd5, "burst");
endtask

task automatic case_late_carrier();
    ready_to_burst(3'd3);
    carrier_valid = 1'b0;
    cycle(3);
    tx_req = 1'b1;
    repeat (30)
        step(0, 0, 0, "wake has no timeout");

    carrier_valid = 1'b1;
    step(0, 0, 0, "carrier in the first stage");
    step(0, 0, 0, "carrier in the second stage");
    step(0, 0, 0, "valid seen once");
    step(0, 1, 0, "run on the second valid edge");
    tx_req = 1'b0;
    step(0, 0, 0, "stop");
    ring_down("late carrier");
endtask

task automatic case_glitches();
    ready_to_burst(3'd2);
    carrier_valid = 1'b0;
    cycle(3);
    tx_req = 1'b1;
    step(0, 0, 0, "wake");

    // high on one edge only
    carrier_valid = 1'b1;
    cycle();
    carrier_valid = 1'b0;
    repeat (8)
        step(0, 0, 0, "one-edge glitch refused");

    // high between two edges, never sampled
    @(posedge clk);
    #10 carrier_valid = 1'b1;
    #20 carrier_valid = 1'b0;
    cycle();
    repeat (6)
        step(0, 0, 0, "glitch between edges refused");

    // high on alternate edges
    repeat (4) begin
        carrier_valid = 1'b1;
        cycle();
        carrier_valid = 1'b0;
        cycle();
    end
    repeat (6)
        step(0, 0, 0, "alternate-edge glitches refused");

    // high on two edges in a row qualifies, and then ends as a lost carrier
    carrier_valid = 1'b1;
    cycle(2);
    carrier_valid = 1'b0;
    step(0, 0, 0, "valid seen once");
    step(0, 1, 0, "two-edge pulse qualifies");
    step(0, 0, 0, "carrier gone, stop");
    expect_lost(1, "two-edge pulse");
    ring_down("two-edge pulse");
    tx_req = 1'b0;
    cycle();
    expect_lost(0, "cleared asleep with tx_req low");
endtask

task automatic case_lost_carrier();
    ready_to_burst(3'd1);
    burst_to_ready("lost carrier");

    // en falls on the third edge after carrier_valid
    carrier_valid = 1'b0;
    step(0, 1, 1, "carrier in the first stage");
    step(0, 1, 1, "carrier in the second stage");
    step(0, 0, 0, "stop on valid low");
    expect_lost(1, "set with the stop");
    ring_down("lost carrier");
    expect_lost(1, "held asleep");

    // no restart while lost, even with the carrier back
    carrier_valid = 1'b1;
    repeat (12) begin
        step(1, 0, 0, "no burst while lost");
        expect_lost(1, "held while tx_req is high");
    end

    // a write while lost is still taken
    write_trim(3'd7);
    expect_trim(3'd7, "write while lost");

    tx_req = 1'b0;
    step(1, 0, 0, "asleep, tx_req low");
    expect_lost(0, "cleared asleep with tx_req low");
    burst_to_ready("after lost cleared");
    tx_req = 1'b0;
    step(0, 0, 0, "stop");
    ring_down("after lost cleared");

    // tx_req low during the ring-down: lost holds until asleep
    burst_to_ready("lost in ring-down");
    carrier_valid = 1'b0;
    cycle(2);
    step(0, 0, 0, "stop on valid low");
    tx_req = 1'b0;
    repeat (RINGDOWN - 1) begin
        step(0, 0, 0, "ring-down");
        expect_lost(1, "held through the ring-down");
    end
    step(1, 0, 0, "asleep");
    expect_lost(1, "held on the edge into asleep");
    step(1, 0, 0, "asleep");
    expect_lost(0, "cleared on the first asleep edge");
endtask

task automatic case_tx_req_falls();
    // asleep, then wake for one clock
    ready_to_burst(3'd4);
    tx_req = 1'b1;
    step(0, 0, 0, "wake");
    tx_req = 1'b0;
    step(1, 0, 0, "tx_req low in wake, asleep with no ring-down");
    repeat (4)
        step(1, 0, 0, "asleep");

    // run, before ready
    tx_req = 1'b1;
    step(0, 0, 0, "wake");
    step(0, 0, 0, "valid seen once");
    step(0, 1, 0, "run");
    tx_req = 1'b0;
    step(0, 0, 0, "tx_req low while settling");
    ring_down("tx_req low while settling");

    // stop, falling and rising again
    burst_to_ready("tx_req in stop");
    tx_req = 1'b0;
    step(0, 0, 0, "stop");
    tx_req = 1'b1;
    repeat (RINGDOWN - 1)
        step(0, 0, 0, "tx_req high in stop is ignored");
    tx_req = 1'b0;
    step(1, 0, 0, "asleep after ring-down");
    step(1, 0, 0, "asleep");
    expect_lost(0, "tx_req in stop");
endtask

task automatic case_simultaneous();
    // tx_req and valid low on the same edge in run: no lost
    ready_to_burst(3'd4);
    burst_to_ready("both low");
    carrier_valid = 1'b0;
    cycle(2);
    tx_req = 1'b0;
    step(0, 0, 0, "stop on tx_req and valid low together");
    expect_lost(0, "tx_req low on the same edge");
    ring_down("both low");

    // tx_req low on the edge that would qualify valid: asleep wins
    carrier_valid = 1'b1;
    cycle(3);
    tx_req = 1'b1;
    step(0, 0, 0, "wake");
    step(0, 0, 0, "valid seen once");
    tx_req = 1'b0;
    cycle();
    expect_pins(1, 0, 0, "tx_req low beats the qualifying edge");
    repeat (4)
        step(1, 0, 0, "asleep");

    // write on the edge that leaves run: dropped
    burst_to_ready("write on the stop edge");
    tx_req     = 1'b0;
    trim_wdata = 3'd1;
    trim_we    = 1'b1;
    step(0, 0, 0, "stop");
    trim_we = 1'b0;
    expect_trim(3'd4, "write on the stop edge dropped");
    ring_down("write on the stop edge");

    // write on the edge that leaves asleep: taken, as in asleep
    tx_req     = 1'b1;
    trim_wdata = 3'd3;
    trim_we    = 1'b1;
    step(0, 0, 0, "wake on a write edge");
    trim_we = 1'b0;
    expect_trim(3'd4, "write on the wake edge dropped");
    step(0, 0, 0, "valid seen once");
    step(0, 1, 0, "run");
    tx_req = 1'b0;
    step(0, 0, 0, "stop");
    ring_down("write on the wake edge");
endtask

task automatic case_trim_writes();
    ready_to_burst(3'd2);
    expect_trim(3'd2, "asleep write");

    // wake
    carrier_valid = 1'b0;
    cycle(3);
    tx_req = 1'b1;
    step(0, 0, 0, "wake");
    write_trim(3'd6);
    expect_trim(3'd2, "write in wake dropped");

    // run
    carrier_valid = 1'b1;
    cycle(4);
    expect_pins(0, 1, 0, "run");
    write_trim(3'd7);
    expect_trim(3'd2, "write in run dropped");
    cycle(3);
    write_trim(3'd0);
    expect_trim(3'd2, "write with ready dropped");

    // stop
    tx_req = 1'b0;
    step(0, 0, 0, "stop");
    write_trim(3'd5);
    expect_pins(0, 0, 0, "write edge in stop");
    repeat (RINGDOWN - 2)
        step(0, 0, 0, "ring-down");
    step(1, 0, 0, "asleep");
    expect_trim(3'd2, "write in stop dropped, not held");
    cycle(3);
    expect_trim(3'd2, "dropped write stays dropped");

    // asleep again, every code
    for (int code = 0; code < 8; code++) begin
        write_trim(code[2:0]);
        expect_trim(code[2:0], "asleep write");
    end
endtask

task automatic case_resets();
    // reset asserted mid-cycle, away from the edges
    for (int target = 0; target < 5; target++) begin
        ready_to_burst(3'd1);
        case (target)
            0: cycle(3);
            1: begin tx_req = 1'b1; cycle(2); end
            2: begin burst_to_ready("reset in run"); cycle(2); end
            3: begin burst_to_ready("reset in stop"); tx_req = 1'b0; cycle(); end
            4: begin burst_to_ready("reset while lost"); carrier_valid = 1'b0; cycle(5); end
        endcase

        #16 rst_n = 1'b0;
        #1;
        expect_pins(1, 0, 0, "reset asserted");
        expect_trim(3'd4, "reset asserted");
        expect_lost(0, "reset asserted");
        cycle(2);
        expect_pins(1, 0, 0, "held in reset");

        // release mid-cycle; a strobe before the third edge is dropped
        #20 rst_n = 1'b1;
        tx_req        = 1'b1;
        carrier_valid = 1'b1;
        trim_wdata    = 3'd6;
        trim_we       = 1'b1;
        cycle(2);
        trim_we = 1'b0;
        expect_trim(3'd4, "write during the release dropped");
        repeat (8)
            step(1, 0, 0, "no burst until written after reset");
        tx_req = 1'b0;
        cycle();
    end
endtask

task automatic case_back_to_back();
    ready_to_burst(3'd3);
    burst_to_ready("first burst");

    // tx_req low for one clock between bursts
    tx_req = 1'b0;
    step(0, 0, 0, "stop");
    tx_req = 1'b1;
    ring_down("between bursts");
    step(0, 0, 0, "wake one clock after sleep");
    step(0, 0, 0, "valid seen once");
    step(0, 1, 0, "second burst runs");
    repeat (SETTLE - 1)
        step(0, 1, 0, "settling");
    step(0, 1, 1, "second burst ready");

    // a third straight after
    tx_req = 1'b0;
    step(0, 0, 0, "stop");
    tx_req = 1'b1;
    ring_down("between bursts");
    step(0, 0, 0, "third burst wakes");
    cycle(2 + SETTLE);
    expect_pins(0, 1, 1, "third burst ready");
    tx_req = 1'b0;
    step(0, 0, 0, "stop");
    ring_down("last burst");
endtask

// ==============================================================================
// Random run
// ==============================================================================

function automatic bit chance(int one_in);
    return $unsigned($random(seed)) % one_in == 0;
endfunction

function automatic int pick(int low, int high);
    return low + $unsigned($random(seed)) % (high - low + 1);
endfunction

// Inputs change a whole number of nanoseconds after an edge, which never
// lands on an edge of the 41.667 ns clock, so sampling has no race. A glitch
// on carrier_valid can span one edge.
task automatic random_run();
    int first_burst = bursts;
    int first_loss  = losses;
    int resets      = 0;

    ready_to_burst(3'd4);
    for (int n = 0; n < RANDOM_CYCLES; n++) begin
        @(posedge clk);
        #1;
        if (!tx_req ? chance(8) : chance(40))
            tx_req = ~tx_req;
        trim_we    = chance(25);
        trim_wdata = pick(0, 7);

        #(pick(1, 25));
        if (!carrier_valid ? chance(6) : chance(60))
            carrier_valid = ~carrier_valid;
        if (chance(30)) begin
            carrier_valid = ~carrier_valid;
            #(pick(1, 50));
            carrier_valid = ~carrier_valid;
        end

        if (chance(3000)) begin
            resets++;
            rst_n = 1'b0;
            repeat (pick(1, 3)) @(posedge clk);
            #(pick(2, 30));
            rst_n = 1'b1;
        end
    end
    tx_req  = 1'b0;
    trim_we = 1'b0;
    cycle(8);
    $display("random run: %0d cycles, %0d bursts, %0d lost carriers, %0d resets",
             RANDOM_CYCLES, bursts - first_burst, losses - first_loss, resets);
endtask

// ==============================================================================
// Sequence
// ==============================================================================

initial begin
    #TIMEOUT_NS;
    $display("logic bench did not finish in %0d ns", TIMEOUT_NS);
    $fatal(1);
end

initial begin
    $timeformat(-9, 3, " ns", 14);
    #5;
    case_first_write();
    case_burst();
    case_late_carrier();
    case_glitches();
    case_lost_carrier();
    case_tx_req_falls();
    case_simultaneous();
    case_trim_writes();
    case_resets();
    case_back_to_back();
    random_run();

    $display("cycles = %0d", cycles);
    $display("checks = %0d", checks + pins.checks);
    $display("failures = %0d", failures + pins.failures);
    $finish;
end

endmodule
