// ------------------------------------------------------------------------------
// macro_pins.sv : sequencing rules at the PA macro's pins
// ------------------------------------------------------------------------------

`timescale 1ns/1ps

module macro_pins #(
    parameter SETTLE   = 2,
    parameter RINGDOWN = 2
) (
    input logic       clk,
    input logic       rst_n,
    input logic       sleep,
    input logic       en,
    input logic [2:0] trim,
    input logic       ready
);

int         failures = 0;
int         checks   = 0;
int         edges    = 0;
int         en_rose  = -1000;
int         en_fell  = -1000;
logic       last_sleep;
logic       last_en;
logic [2:0] last_trim;

task automatic fail(string rule);
    failures++;
    if (failures <= 20)
        $display("%t  macro pins: %s", $realtime, rule);
endtask

// ==============================================================================
// Rules
// ==============================================================================

// Outputs that change on one edge are judged against sleep as it was before
// that edge. sleep may therefore fall on the edge that raises en, and trim may
// change on the edge that lowers sleep.
task automatic judge();
    checks++;

    if (last_en !== 1'b1 && en === 1'b1) en_rose = edges;
    if (last_en === 1'b1 && en !== 1'b1) en_fell = edges;

    // en with sleep
    if (en !== 1'b0 && sleep !== 1'b0)
        fail("en high while sleep is high");

    // ring-down before sleep
    if (rst_n === 1'b1 && last_sleep === 1'b0 && sleep === 1'b1 && edges - en_fell < RINGDOWN)
        fail($sformatf("sleep rose %0d clocks after en fell", edges - en_fell));

    // trim only while asleep
    if (rst_n === 1'b1 && !$isunknown(last_trim) && trim !== last_trim && (last_sleep !== 1'b1 || sleep !== 1'b1))
        fail($sformatf("trim changed from %b to %b while sleep was low", last_trim, trim));

    // ready only once settled
    if (ready !== 1'b0 && !(en === 1'b1 && edges - en_rose >= SETTLE))
        fail($sformatf("ready high %0d clocks after en rose", edges - en_rose));

    // reset state
    if (rst_n === 1'b0 && !(sleep === 1'b1 && en === 1'b0 && ready === 1'b0))
        fail("sleep low, en high or ready high under reset");

    last_sleep = sleep;
    last_en    = en;
    last_trim  = trim;
endtask

// ==============================================================================
// Every clock and every output change
// ==============================================================================

// the 1 ps wait lets every output of one edge settle before the rules run
always @(posedge clk or negedge rst_n or sleep or en or trim or ready)
    #0.001 judge();

always @(posedge clk)
    edges++;

endmodule
