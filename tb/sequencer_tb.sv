`timescale 1ns / 1ps

module sequencer_tb;

    // reset low from time zero with no edge, as the co-simulation starts
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic disc = 1'b0;
    logic rise = 1'b0;
    logic trig = 1'b0;
    logic clear = 1'b0;
    logic range_select = 1'b0;
    logic window, int_reset, peak_arm, busy, freeze, start_up, valid, pileup, range_q;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .disc(disc), .rise(rise), .trig(trig), .clear(clear),
        .range_select(range_select), .window(window), .int_reset(int_reset),
        .peak_arm(peak_arm), .busy(busy), .freeze(freeze), .start_up(start_up),
        .valid(valid), .pileup(pileup), .range_q(range_q)
    );

    always #5 clk = ~clk;

    integer seed = 20261221;
    int failures = 0;
    int reset_unknowns = 0;
    bit started = 1'b0;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    function automatic realtime random_delay(input int range_ps);
        return ($unsigned($random(seed)) % range_ps) / 1000.0;
    endfunction

    // event history
    realtime last_edge = 0;
    realtime last_clear = 0;
    realtime window_rise = 0;
    realtime window_fall = 0;
    realtime int_reset_rise = 0;
    realtime shortest_window = 1e9;
    realtime longest_window = 0;
    int window_rises = 0;
    bit release_watch = 1'b0;

    always @(posedge disc or posedge trig)
        last_edge = $realtime;

    always @(posedge clear)
        last_clear = $realtime;

    // window opens at an edge and lasts 200 to 210 ns
    always @(posedge window) if (started) begin
        window_rises++;
        window_rise = $realtime;
        check($realtime - last_edge < 0.001, "window opened without an edge");
        check(!release_watch, "window opened while the channel is released");
    end

    always @(negedge window) if (started) begin
        realtime length;
        window_fall = $realtime;
        length = window_fall - window_rise;
        if (length < shortest_window) shortest_window = length;
        if (length > longest_window) longest_window = length;
        check(length >= 200.0 && length <= 210.0,
              $sformatf("window lasted %0.3f ns", length));
        #0.01;
        check(int_reset === 1'b1 && valid === 1'b1 && busy === 1'b1 && peak_arm === 1'b1,
              "hold not entered at the end of the window");
    end

    // hard reset of exactly five cycles at hold entry
    always @(posedge int_reset) if (started)
        int_reset_rise = $realtime;

    always @(negedge int_reset) if (started && valid === 1'b1)
        check($realtime - int_reset_rise > 49.99 && $realtime - int_reset_rise < 50.01,
              $sformatf("hard reset lasted %0.3f ns", $realtime - int_reset_rise));

    // valid released by clear only
    always @(negedge valid) if (started) begin
        check($realtime - last_clear >= 10.0 && $realtime - last_clear <= 31.0,
              "valid fell without a clear");
        #0.01;
        check(int_reset === 1'b1 && peak_arm === 1'b0 && busy === 1'b1 && window === 1'b0,
              "release state not entered on clear");
        release_watch = 1'b1;
    end

    always @(negedge clk) if (started && release_watch)
        check(int_reset === 1'b1 && peak_arm === 1'b0 && busy === 1'b1 && window === 1'b0,
              "hard reset or peak reset dropped before idle");

    // idle only 200 ns plus settling after the last edge, and after a clear
    always @(negedge busy) if (started) begin
        realtime since_edge, since_clear;
        since_edge = $realtime - last_edge;
        since_clear = $realtime - last_clear;
        check(since_edge >= 300.0, $sformatf("idle %0.3f ns after the last edge", since_edge));
        check(since_clear >= 100.0 && last_clear > window_rise,
              $sformatf("idle %0.3f ns after clear", since_clear));
        check(since_edge <= 400.0 || since_clear <= 400.0, "release lasted too long");
        release_watch = 1'b0;
        #0.01;
        check(int_reset === 1'b0 && peak_arm === 1'b0 && valid === 1'b0 && window === 1'b0,
              "idle outputs wrong");
    end

    // range follows only in idle
    always @(range_q) if (started)
        check(busy === 1'b0, "range_q changed while busy");

    function automatic int unknown_outputs;
        return $countbits({window, int_reset, peak_arm, busy, freeze, start_up, valid, pileup,
                           range_q}, 1'bx, 1'bz);
    endfunction

    // no unknown output once out of reset
    always @(negedge clk) if (started)
        check(unknown_outputs() == 0, "unknown output");

    // out of start-up the analog freeze is the busy pin
    always @(negedge clk) if (started)
        check(start_up === 1'b0 && freeze === busy, "freeze differs from busy out of start-up");

    // intra-assignment delays, so pulses can overlap without blocking the caller
    task automatic pulse_disc(input realtime delay, input realtime width = 20.0);
        disc <= #(delay) 1'b1;
        disc <= #(delay + width) 1'b0;
    endtask

    task automatic pulse_trig(input realtime delay, input realtime width = 20.0);
        trig <= #(delay) 1'b1;
        trig <= #(delay + width) 1'b0;
    endtask

    task automatic pulse_rise(input realtime delay, input realtime width = 3.0);
        rise <= #(delay) 1'b1;
        rise <= #(delay + width) 1'b0;
    endtask

    task automatic pulse_clear(input realtime delay);
        clear <= #(delay) 1'b1;
        clear <= #(delay + 30.0) 1'b0;
    endtask

    task automatic wait_idle;
        wait (busy === 1'b0);
        repeat (4) @(posedge clk);
        #(random_delay(10000));
    endtask

    // one event opened by disc or trig, read out 100 to 200 ns after hold entry
    task automatic single_event(input bit by_trig);
        int rises;
        wait_idle();
        rises = window_rises;
        if (by_trig) pulse_trig(0); else pulse_disc(0);
        #0.01;
        check(window === 1'b1 && busy === 1'b1 && peak_arm === 1'b1 && int_reset === 1'b0,
              "outputs at the opening edge");
        @(negedge window);
        #(100.0 + random_delay(100000));
        check(valid === 1'b1 && int_reset === 1'b0 && peak_arm === 1'b1, "hold state");
        pulse_clear(0);
        wait (busy === 1'b0);
        check(window_rises == rises + 1, "window count");
        check(pileup === 1'b0, "pileup on a single event");
    endtask

    // start-up after a release of rst_n: the start-up state with the integrator in hard
    // reset for the start count, then the loops settle for the settle count with busy high;
    // no edge is captured until idle
    task automatic start_up_count;
        realtime released, ready_at, idle_at;
        int cycles;
        released = $realtime;
        check(busy === 1'b1 && int_reset === 1'b1 && start_up === 1'b1 && freeze === 1'b0
              && {window, peak_arm, valid, pileup} === 4'b0, "start-up state after the release");
        fork
            begin
                repeat (4) begin
                    #(($unsigned($random(seed)) % 20000) * 1.0 + 50.0);
                    pulse_disc(0);
                    pulse_trig(3.0);
                    pulse_rise(1.0);
                end
            end
        join_none
        cycles = 0;
        while (start_up === 1'b1) begin
            @(negedge clk);
            cycles++;
            reset_unknowns += unknown_outputs();
            if (start_up === 1'b1)
                check(busy === 1'b1 && int_reset === 1'b1 && window === 1'b0 && freeze === 1'b0,
                      "start-up state left early");
        end
        ready_at = $realtime;
        check(cycles >= dut.START_CYCLES && cycles <= dut.START_CYCLES + 1,
              $sformatf("start-up state lasted %0d cycles", cycles));
        cycles = 0;
        while (busy === 1'b1) begin
            @(negedge clk);
            cycles++;
            reset_unknowns += unknown_outputs();
            if (busy === 1'b1)
                check(int_reset === 1'b0 && window === 1'b0 && start_up === 1'b0 && freeze === 1'b0,
                      "settling left early");
        end
        idle_at = $realtime;
        check(cycles >= dut.SETTLE_CYCLES && cycles <= dut.SETTLE_CYCLES + 2,
              $sformatf("settling lasted %0d cycles", cycles));
        disable fork;
        disc = 1'b0;
        trig = 1'b0;
        rise = 1'b0;
        #0.01;
        check({window, int_reset, peak_arm, busy, freeze, start_up, valid, pileup} === 8'b0,
              "idle outputs after start-up");
        $display("start-up %0.3f us to ready, %0.3f us to idle",
                 (ready_at - released) / 1000.0, (idle_at - released) / 1000.0);
        started = 1'b1;
    endtask

    int rises;
    realtime hold_start;

    initial begin
        $display("sequencer bench, seed %0d", seed);

        // outputs known after the first clock edges of reset
        #22;
        reset_unknowns += unknown_outputs();
        #11.3 rst_n = 1'b1;
        start_up_count();
        started = 1'b1;

        // window length at random phases
        repeat (40) single_event(1'b0);
        repeat (40) single_event(1'b1);
        $display("window from %0.3f to %0.3f ns", shortest_window, longest_window);

        // hold waits for clear
        wait_idle();
        pulse_disc(0);
        @(negedge window);
        #2000;
        check(valid === 1'b1 && busy === 1'b1 && peak_arm === 1'b1 && int_reset === 1'b0,
              "hold did not wait for clear");
        pulse_clear(0);
        wait (busy === 1'b0);

        // second disc in the window sets pileup and starts nothing
        wait_idle();
        rises = window_rises;
        pulse_disc(0);
        pulse_disc(100);
        @(negedge window);
        check(window_rises == rises + 1, "second disc in the window opened a window");
        check(pileup === 1'b1, "second disc in the window did not set pileup");
        pulse_clear(150);
        wait (busy === 1'b0);
        check(pileup === 1'b1, "pileup lost before the next window");

        // next window clears pileup
        wait_idle();
        pulse_disc(0);
        #40;
        check(pileup === 1'b0, "pileup not cleared by a new window");
        @(negedge window);

        // disc in the hard reset at the end of the window is its kick, not an event
        #10;
        pulse_disc(0, 5.0);
        #30;
        check(pileup === 1'b0, "disc in the hard reset after the window set pileup");

        // disc in hold sets pileup, trig in hold does not
        #60;
        pulse_trig(0);
        #50;
        check(window === 1'b0 && pileup === 1'b0, "trig in hold");
        pulse_disc(0);
        #50;
        check(window === 1'b0 && pileup === 1'b1, "disc in hold");
        check(window_rises == rises + 2, "edge in hold opened a window");
        pulse_clear(0);
        wait (busy === 1'b0);

        // event just after clear keeps the channel released
        wait_idle();
        rises = window_rises;
        pulse_disc(0);
        @(negedge window);
        #100;
        pulse_clear(0);
        pulse_disc(15);
        #60;
        check(valid === 1'b0 && busy === 1'b1, "clear with an event just after it");
        wait (busy === 1'b0);
        check(window_rises == rises + 1, "event after clear opened a window");
        check(pileup === 1'b1, "event after clear did not set pileup");

        // event just before clear
        wait_idle();
        rises = window_rises;
        pulse_disc(0);
        @(negedge window);
        #100;
        pulse_disc(0);
        pulse_clear(10);
        wait (busy === 1'b0);
        check(window_rises == rises + 1, "event before clear opened a window");

        // late events during release extend it
        wait_idle();
        rises = window_rises;
        pulse_trig(0);
        @(negedge window);
        #80;
        pulse_clear(0);
        pulse_trig(150);
        pulse_disc(280);
        #300;
        check(busy === 1'b1 && int_reset === 1'b1 && peak_arm === 1'b0, "release not extended");
        wait (busy === 1'b0);
        check(window_rises == rises + 1, "event in release opened a window");

        // trig then disc, disc then trig, both together: no pileup
        wait_idle();
        pulse_trig(0);
        pulse_disc(3);
        @(negedge window);
        check(pileup === 1'b0, "trig then disc set pileup");
        pulse_clear(60);
        wait (busy === 1'b0);
        check(pileup === 1'b0, "trig then disc set pileup in release");

        wait_idle();
        pulse_disc(0);
        pulse_trig(4.5);
        @(negedge window);
        check(pileup === 1'b0, "disc then trig set pileup");
        pulse_clear(60);
        wait (busy === 1'b0);

        wait_idle();
        pulse_disc(0);
        pulse_trig(0);
        @(negedge window);
        check(pileup === 1'b0, "disc and trig together set pileup");
        pulse_clear(60);
        wait (busy === 1'b0);

        // trig window: two trig edges pass, a second disc does not
        wait_idle();
        pulse_trig(0);
        pulse_trig(60);
        pulse_disc(5);
        #150;
        check(pileup === 1'b0, "trig edges set pileup");
        pulse_disc(0);
        @(negedge window);
        check(pileup === 1'b1, "second disc in a trig window did not set pileup");
        pulse_clear(60);
        wait (busy === 1'b0);

        // empty trig window, first disc after the window sets pileup
        wait_idle();
        pulse_trig(0);
        @(negedge window);
        pulse_disc(20);
        #80;
        check(pileup === 1'b1, "disc after an empty trig window did not set pileup");
        pulse_clear(0);
        wait (busy === 1'b0);

        // range moved inside a window waits for idle
        wait_idle();
        check(range_q === 1'b0, "range before the window");
        pulse_disc(0);
        #50 range_select = 1'b1;
        @(negedge window);
        check(range_q === 1'b0, "range moved in the window");
        pulse_clear(100);
        wait (busy === 1'b0);
        repeat (4) @(posedge clk);
        #1;
        check(range_q === 1'b1, "range not taken in idle");

        // range moved just before an edge stays out of the window
        wait_idle();
        range_select = 1'b0;
        #3;
        pulse_disc(0);
        @(negedge window);
        check(range_q === 1'b1, "range moved within the synchroniser latency");
        pulse_clear(60);
        wait (busy === 1'b0);
        repeat (4) @(posedge clk);
        #1;
        check(range_q === 1'b0, "range not taken after the event");

        // short pulses are still captured
        wait_idle();
        rises = window_rises;
        pulse_disc(0, 1.0);
        pulse_disc(50, 1.0);
        @(negedge window);
        check(window_rises == rises + 1 && pileup === 1'b1, "short pulses");
        pulse_clear(60);
        wait (busy === 1'b0);

        // one long disc pulse: a second rise of the current sets pileup, the first does not
        wait_idle();
        rises = window_rises;
        pulse_disc(0, 180.0);
        pulse_rise(1.0);
        @(negedge window);
        check(pileup === 1'b0, "the opening event's own rise set pileup");
        pulse_clear(60);
        wait (busy === 1'b0);
        check(pileup === 1'b0, "one rise in a long disc pulse set pileup");

        // a rise with no window open, as an event below threshold gives, is not counted
        wait_idle();
        pulse_rise(0);
        #100;
        pulse_disc(0, 180.0);
        pulse_rise(1.0);
        @(negedge window);
        check(pileup === 1'b0, "a rise before the window set pileup");
        pulse_clear(60);
        wait (busy === 1'b0);

        wait_idle();
        rises = window_rises;
        pulse_disc(0, 180.0);
        pulse_rise(1.0);
        pulse_rise(61.0);
        @(negedge window);
        check(window_rises == rises + 1, "rises in a long disc pulse opened a window");
        check(pileup === 1'b1, "a second rise in a long disc pulse did not set pileup");
        pulse_clear(60);
        wait (busy === 1'b0);

        // reset in the middle of a window enters the start-up state at once
        wait_idle();
        started = 1'b0;
        pulse_disc(0);
        pulse_disc(40);
        #100 rst_n = 1'b0;
        #1;
        check({window, peak_arm, valid, pileup, freeze} === 5'b0
              && {busy, int_reset, start_up} === 3'b111, "reset during a window");
        #100 rst_n = 1'b1;
        start_up_count();
        single_event(1'b0);

        // reset during the start-up count starts the count again
        wait_idle();
        started = 1'b0;
        #50 rst_n = 1'b0;
        #40 rst_n = 1'b1;
        repeat (dut.START_CYCLES / 2) @(posedge clk);
        #1 rst_n = 1'b0;
        #40 rst_n = 1'b1;
        start_up_count();
        single_event(1'b0);

        wait_idle();
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog on a stuck sequence
    initial begin
        #1000000;
        $display("FAIL: bench timed out");
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
