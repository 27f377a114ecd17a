// ==============================================================================
// tb_hq_cal.sv   Self-checking testbench of the calibration engine
// ==============================================================================

`timescale 1ns / 1ps

module tb_hq_cal;

    localparam real PERIOD_NS     = 4.0;
    localparam real PLANT_NS      = 3.0;
    localparam real COMPARATOR_NS = 1.8;
    localparam int  HOLD_CYCLES   = 10;
    localparam int  BIT_CYCLES    = 2;
    localparam int  TIMEOUT       = 400;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       band;
    logic [2:0] bank;
    logic       dec;
    logic [4:0] code;
    logic       busy;
    logic       railed;

    int failures       = 0;
    int reset_unknowns = 0;
    logic watching;

    hq_cal dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .band   (band),
        .bank   (bank),
        .dec    (dec),
        .code   (code),
        .busy   (busy),
        .railed (railed)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    // --------------------------------------------------------------------------
    // Plant and comparator model
    // --------------------------------------------------------------------------

    // The swing is above the trip point for every code above threshold. It
    // follows the code after a transport delay a little shorter than the
    // settling time that the engine allows, so a shorter wait fails.
    int         threshold;
    logic [4:0] settled_code;

    always @(code) settled_code <= #(PLANT_NS) code;

    always @(posedge clk) dec <= #(COMPARATOR_NS) (int'(settled_code) > threshold);

    // --------------------------------------------------------------------------
    // Unknown outputs after reset
    // --------------------------------------------------------------------------

    // A reduction XOR is unknown exactly when any bit is x or z.
    always @(clk or code or busy or railed) begin
        if (watching && ^{code, busy, railed} === 1'bx) reset_unknowns++;
    end

    // --------------------------------------------------------------------------
    // Checks
    // --------------------------------------------------------------------------

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ps: %s", $time, message);
        end
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge clk);
    endtask

    // Waits a bounded number of cycles for busy to reach a level.
    task automatic wait_busy(input logic level);
        int cycles = 0;
        while (busy !== level && cycles < TIMEOUT) begin
            @(posedge clk);
            #(PERIOD_NS / 4);
            cycles++;
        end
    endtask

    // Waits for the end of a search and checks its result and railed.
    task automatic finish_search(input int expected, input string name);
        int cycles = 0;
        while (busy !== 1'b0 && cycles < TIMEOUT) begin
            @(posedge clk);
            cycles++;
        end
        #(PERIOD_NS / 4);
        check(busy === 1'b0, $sformatf("%s: search never ended", name));
        check(code === 5'(expected), $sformatf("%s: code %0d, expected %0d", name, code, expected));
        check(railed === (expected == 0 || expected == 31),
              $sformatf("%s: railed %b at code %0d", name, railed, code));
        wait_cycles(3 * BIT_CYCLES);
        check(busy === 1'b0 && code === 5'(expected), $sformatf("%s: result did not hold", name));
    endtask

    // Resets with unknown inputs, then checks the start-up hold, the timing
    // of the search and its result.
    task automatic reset_and_search(input int target, input string name);
        int held = 0;
        int searching = 0;
        threshold = target;
        @(negedge clk);
        rst_n = 1'b0;
        band  = 1'bx;
        bank  = 3'bxxx;
        #(PERIOD_NS / 8);
        watching = 1'b1;
        check(code === 5'b10000 && busy === 1'b1 && railed === 1'b0,
              $sformatf("%s: outputs in reset %b %b %b", name, code, busy, railed));
        wait_cycles(3);
        @(negedge clk);
        band  = 1'b0;
        bank  = 3'd0;
        rst_n = 1'b1;
        while (code === 5'b10000 && held < TIMEOUT) begin
            @(posedge clk);
            #(PERIOD_NS / 4);
            held++;
        end
        check(held == 2 + HOLD_CYCLES + BIT_CYCLES,
              $sformatf("%s: first trial held for %0d cycles", name, held));
        check(busy === 1'b1, $sformatf("%s: not busy after the first decision", name));
        while (busy === 1'b1 && searching < TIMEOUT) begin
            @(posedge clk);
            #(PERIOD_NS / 4);
            searching++;
        end
        check(searching == 4 * BIT_CYCLES, $sformatf("%s: search took %0d cycles", name, searching));
        finish_search(target < 0 ? 0 : target, name);
    endtask

    // --------------------------------------------------------------------------
    // Cases
    // --------------------------------------------------------------------------

    initial begin
        rst_n    = 1'b1;
        band     = 1'bx;
        bank     = 3'bxxx;
        watching = 1'b0;
        threshold = 0;

        // every code above the trip point, so the search rails at zero
        reset_and_search(-1, "all above");
        reset_and_search(0, "threshold 0");
        reset_and_search(1, "threshold 1");
        reset_and_search(5, "threshold 5");
        reset_and_search(14, "threshold 14");
        reset_and_search(15, "threshold 15");

        // The last decision clears bit 0 here, and keeps it at 17.
        reset_and_search(16, "final bit cleared");
        reset_and_search(17, "final bit kept");
        reset_and_search(18, "threshold 18");
        reset_and_search(28, "threshold 28");
        reset_and_search(30, "threshold 30");
        reset_and_search(31, "threshold 31");

        // band change mid-search
        threshold = 10;
        @(negedge clk);
        rst_n = 1'b0;
        wait_cycles(2);
        @(negedge clk);
        band  = 1'b0;
        bank  = 3'd2;
        rst_n = 1'b1;
        wait_cycles(2 + HOLD_CYCLES + 2 * BIT_CYCLES + 2);
        check(code[4] === 1'b0, "band change: MSB still set before the change");
        @(negedge clk);
        band      = 1'b1;
        threshold = 22;
        begin : restart
            int cycles;
            cycles = 0;
            while (code !== 5'b10000 && cycles < 10) begin
                @(posedge clk);
                #(PERIOD_NS / 4);
                cycles++;
                check(busy === 1'b1, "band change: busy fell before the restart");
            end
            check(code === 5'b10000, "band change: no restart at the first trial");
        end
        finish_search(22, "band change");

        // bank change after a railed search
        threshold = 31;
        @(negedge clk);
        bank = 3'd5;
        wait_cycles(4);
        #(PERIOD_NS / 4);
        check(busy === 1'b1, "bank change: no new search");
        finish_search(31, "bank change to railed");
        threshold = 12;
        @(negedge clk);
        bank = 3'd6;
        wait_busy(1'b1);
        check(busy === 1'b1, "bank change: no new search");
        check(railed === 1'b0, "bank change: railed not cleared at the new search");
        finish_search(12, "bank change");

        // a change during the start-up hold runs one search only
        threshold = 7;
        @(negedge clk);
        rst_n = 1'b0;
        wait_cycles(2);
        @(negedge clk);
        rst_n = 1'b1;
        begin : hold_change
            int cycles;
            cycles = 0;
            while (busy !== 1'b0 && cycles < TIMEOUT) begin
                @(posedge clk);
                #(PERIOD_NS / 4);
                cycles++;
                if (cycles == 6) bank = 3'd1;
            end
            check(cycles == 2 + HOLD_CYCLES + 5 * BIT_CYCLES,
                  $sformatf("change in hold: busy for %0d cycles", cycles));
        end
        finish_search(7, "change in hold");

        // no restart without a change
        wait_cycles(40);
        check(busy === 1'b0 && code === 5'd7, "idle: search restarted without a change");

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
