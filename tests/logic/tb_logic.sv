`timescale 1ns / 1ps

module tb_logic;

    localparam realtime HALF = 25.0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic sleep = 1'b1;
    logic start = 1'b0;
    logic [3:0] code = 4'd0;
    logic [7:0] cycles = 8'd0;
    supply1 vddd;
    supply0 vss;

    wire en, start_d, ready, done;
    wire rise_en, fall_en, arm, phi2_in, rt_in, cm1_in, cm2_in;
    wire phi1, phi1e, phi1d, phi1de, phi2, rt, cm1, cm2;

    seq sequencer (
        .clk(clk), .rst_n(rst_n), .sleep(sleep), .start(start), .done(done),
        .en(en), .start_d(start_d), .ready(ready));

    phasectl frame_control (
        .clk(clk), .en(en), .start_d(start_d), .cycles(cycles),
        .rise_en(rise_en), .fall_en(fall_en), .arm(arm), .phi2(phi2_in), .rt(rt_in),
        .cm1(cm1_in), .cm2(cm2_in), .done(done));

    phasegen generator (
        .VDDD(vddd), .VSS(vss), .clk(clk), .en(en), .code(code),
        .rise_en(rise_en), .fall_en(fall_en), .arm(arm), .phi2_in(phi2_in), .rt_in(rt_in),
        .cm1_in(cm1_in), .cm2_in(cm2_in),
        .phi1(phi1), .phi1e(phi1e), .phi1d(phi1d), .phi1de(phi1de), .phi2(phi2), .rt(rt),
        .cm1(cm1), .cm2(cm2));

    always #(HALF) clk = ~clk;

    int failures = 0;
    logic checking = 1'b0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    // every output of seq, phasectl and phasegen
    localparam int OUTPUTS = 19;
    wire [OUTPUTS-1:0] outputs = {en, start_d, ready, done, rise_en, fall_en, arm, phi2_in, rt_in,
                                  cm1_in, cm2_in, phi1, phi1e, phi1d, phi1de, phi2, rt, cm1, cm2};
    // seq's own registers wait for the next clock edge after sleep; the rest clear with en
    wire [OUTPUTS-4:0] cleared_by_en = outputs[OUTPUTS-4:0];
    string names[OUTPUTS] = '{"en", "start_d", "ready", "done", "rise_en", "fall_en", "arm", "phi2_in",
                              "rt_in", "cm1_in", "cm2_in", "phi1", "phi1e", "phi1d", "phi1de", "phi2",
                              "rt", "cm1", "cm2"};
    logic [OUTPUTS-1:0] unknown_seen = '0;
    wire pair = phi1 | phi1e | phi1d | phi1de;

    realtime en_fall = 0, en_rise = 0;
    always @(negedge en) en_fall = $realtime;
    always @(posedge en) en_rise = $realtime;
    // cm1 and cm2 are both high only in the first schedule (8 clock periods) after en rises
    function automatic logic fresh_window();
        return en && $realtime - en_rise < 16 * HALF + 5.0;
    endfunction

    // unknowns, overlaps and the asleep state, once the unit-delay events of a step have settled
    always @(outputs) if (checking) begin
        #0.25;
        for (int i = 0; i < OUTPUTS; i++) begin
            // a bit is copied out first, because $isunknown of a variable bit-select misreads in Icarus
            logic value;
            value = outputs[OUTPUTS-1-i];
            if (value !== 1'b0 && value !== 1'b1 && !unknown_seen[OUTPUTS-1-i]) begin
                unknown_seen[OUTPUTS-1-i] = 1'b1;
                fail($sformatf("%s is unknown", names[i]));
            end
        end
        if (phi2 && pair) fail("phi2 overlaps the sample pair");
        if (rt && phi2) fail("rt overlaps phi2");
        if (cm1 && cm2 && !fresh_window()) fail("cm1 and cm2 are both high after the first schedule");
        if (fresh_window() && $realtime - en_rise > 5.0 && $realtime - en_rise < 14 * HALF && !(cm1 && cm2))
            fail("cm1 and cm2 are not both high in the first schedule after en");
        if (phi2 && !cm2) fail("cm2 is low in a phi2 window");
        if (!en && $realtime - en_fall > 5.0 && cleared_by_en !== '0) fail("a phase or done is high while asleep");
        if (!en && $realtime - en_fall > 2 * HALF && {start_d, ready} !== '0)
            fail("start_d or ready is high while asleep");
    end

    // pair timing: the first clock edge after arming ends phi1e, the next one ends phi1de. The cell
    // models give the delay line no delay, so D is far below a half period and the edge that ends
    // each phase is the last one before its fall.
    realtime clock_edge = 0, phi1e_edge, phi1de_edge;
    always @(clk) clock_edge = $realtime;

    realtime first_edge, second_edge, phi1e_fall, phi1de_fall, phi1_fall, phi1d_fall;
    logic first_rose, last_rose;
    int pair_edges = 0, phi1e_falls = 0, phi1de_falls = 0, phi1_falls = 0, phi1d_falls = 0;
    logic armed = 1'b0;
    real delay_sum = 0;
    int delay_count = 0;

    // a transfer's pair may have begun long before (in idle or reset), so the two clock edges
    // that must end it are the first two after the pulser's enables rise
    always @(posedge (rise_en | fall_en)) begin
        armed = 1'b1;
        pair_edges = 0;
        phi1e_falls = 0;
        phi1de_falls = 0;
        phi1_falls = 0;
        phi1d_falls = 0;
    end
    always @(clk) if (armed) begin
        pair_edges++;
        if (pair_edges == 1) begin
            first_edge = $realtime;
            first_rose = clk;
        end else if (pair_edges == 2) begin
            second_edge = $realtime;
            armed = 1'b0;
        end
    end
    always @(negedge phi1e) begin
        phi1e_fall = $realtime;
        phi1e_edge = clock_edge;
        phi1e_falls++;
    end
    always @(negedge phi1de) begin
        phi1de_fall = $realtime;
        phi1de_edge = clock_edge;
        phi1de_falls++;
    end
    always @(negedge phi1) begin
        phi1_fall = $realtime;
        phi1_falls++;
    end
    always @(negedge phi1d) begin
        phi1d_fall = $realtime;
        phi1d_falls++;
    end

    // arm is never released on a clock edge that the pulser passes, which the flow's constraints
    // (flow/logic.sdc) take as given
    int arm_releases = 0;
    always @(clk) begin
        logic arm_before, pulse;
        arm_before = arm;
        pulse = clk ? rise_en : fall_en;
        #1;
        if (checking && en && !arm_before && arm) begin
            arm_releases++;
            if (pulse) fail("arm released on a clock edge that passes a pulse");
        end
    end

    // frame counts from each rt; a frame closes with ready, or is cut by a start, sleep or reset
    logic in_frame = 1'b0, frame_ended = 1'b0;
    int rt_pulses = 0, phi2_pulses = 0, phi1_pulses = 0, phi1e_pulses = 0, phi1d_pulses = 0, phi1de_pulses = 0;
    int transfers_seen = 0;
    realtime rt_rise = 0, rt_width = 0, rt_fall = 0, done_rise = 0, start_d_fall = 0, start_d_low = 0;

    always @(posedge rt) begin
        rt_pulses++;
        rt_rise = $realtime;
        in_frame = 1'b1;
        frame_ended = 1'b0;
        {phi2_pulses, phi1_pulses, phi1e_pulses, phi1d_pulses, phi1de_pulses} = '0;
        last_rose = 1'bx;
        if (checking && (done || ready)) fail("done or ready is high at rt");
    end
    always @(negedge rt) begin
        rt_width = $realtime - rt_rise;
        rt_fall = $realtime;
    end

    // the first transfer is armed two half periods after rt, at the start of a schedule
    // the integrator waits in reset with the sample pair on, and the first transfer's pulses end
    // that pair, so the pair is on wherever rt falls
    always @(posedge phi1) phi1_pulses++;
    always @(negedge rt) if (checking && en && !(phi1 && phi1e && phi1d && phi1de))
        fail("the sample pair is not on where rt falls");
    always @(posedge phi1e) phi1e_pulses++;
    always @(posedge phi1d) phi1d_pulses++;
    always @(posedge phi1de) phi1de_pulses++;

    // a transfer is judged when its phi2 opens, so a pair cut by a restart is not
    always @(posedge phi2) begin
        phi2_pulses++;
        if (checking) begin
            if (!in_frame || frame_ended) fail("phi2 outside a frame");
            if (done || ready) fail("done or ready is high during a transfer");
            if (phi1e_falls != 1 || phi1de_falls != 1 || phi1_falls != 1 || phi1d_falls != 1)
                fail($sformatf("transfer %0d: the pair fell %0d, %0d, %0d, %0d times", phi2_pulses,
                               phi1e_falls, phi1de_falls, phi1_falls, phi1d_falls));
            else begin
                if (phi1e_edge != first_edge || phi1de_edge != second_edge)
                    fail($sformatf("transfer %0d: the pair ends after the clock edges at %0.1f and %0.1f ns, not %0.1f and %0.1f ns",
                                   phi2_pulses, phi1e_edge, phi1de_edge, first_edge, second_edge));
                if (phi1de_fall - phi1e_fall != HALF || phi1d_fall - phi1_fall != HALF)
                    fail($sformatf("transfer %0d: pair spacing %0.2f and %0.2f ns", phi2_pulses,
                                   phi1de_fall - phi1e_fall, phi1d_fall - phi1_fall));
                if (phi1e_fall <= first_edge || phi1e_fall - first_edge >= HALF)
                    fail($sformatf("transfer %0d: phi1e fell %0.1f ns after its clock edge", phi2_pulses,
                                   phi1e_fall - first_edge));
                if (phi1_fall < phi1e_fall || phi1d_fall < phi1de_fall)
                    fail($sformatf("transfer %0d: an early copy falls after its phase", phi2_pulses));
                if (first_rose === last_rose)
                    fail($sformatf("transfer %0d: the pair starts on the same clock edge polarity as before",
                                   phi2_pulses));
                last_rose = first_rose;
                delay_sum += phi1e_fall - first_edge;
                delay_count++;
            end
            phi1e_falls = 0;
            phi1de_falls = 0;
            phi1_falls = 0;
            phi1d_falls = 0;
        end
    end

    always @(posedge phi1) if (checking && (!in_frame || frame_ended)) fail("phi1 outside a frame");
    // the precharge pair: on from the first clock after en to the end of the first schedule
    always @(posedge en) if (checking) begin
        #(4 * HALF);
        if (en && !(phi1 && phi1e && phi1d && phi1de)) fail("the sampling capacitors are not precharged after en");
    end

    always @(posedge done) begin
        done_rise = $realtime;
        if (checking && in_frame && phi2_pulses != cycles)
            fail($sformatf("done after %0d of %0d transfers", phi2_pulses, cycles));
        frame_ended = 1'b1;
    end

    always @(posedge ready) if (checking) begin
        if (!done) fail("ready without done");
        if ($realtime - done_rise != 4 * HALF)
            fail($sformatf("ready rose %0.1f ns after done", $realtime - done_rise));
    end

    // ready stays up until a start or sleep
    realtime start_rise = -1000, sleep_rise = -1000;
    always @(posedge start) start_rise = $realtime;
    always @(posedge sleep) sleep_rise = $realtime;
    always @(negedge ready) if (checking && rst_n) begin
        if ($realtime - start_rise > 2 * HALF && $realtime - sleep_rise > 2 * HALF)
            fail("ready fell without a start or sleep");
    end

    always @(negedge start_d) start_d_fall = $realtime;
    always @(posedge start_d) start_d_low = $realtime - start_d_fall;

    typedef enum {READY, RT, START_D} event_t;

    task automatic wait_for(input event_t what, input realtime limit);
        fork : watch
            if (what == READY) wait (ready === 1'b1);
            else if (what == RT) @(posedge rt);
            else wait (start_d === 1'b1);
            begin
                #(limit);
                fail($sformatf("no %s within %0.0f ns", what.name(), limit));
            end
        join_any
        disable watch;
    endtask

    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

    function automatic realtime frame_limit();
        return 8 * HALF * (cycles + 12);
    endfunction

    // a frame of no transfers still raises the pair once in its reset
    task automatic check_frame(input string name);
        int pairs = cycles ? cycles : 1;
        if (phi2_pulses != cycles || phi1_pulses != pairs || phi1e_pulses != pairs ||
            phi1d_pulses != pairs || phi1de_pulses != pairs)
            fail($sformatf("%s: phi2 %0d, phi1 %0d, phi1e %0d, phi1d %0d, phi1de %0d pulses, not %0d and %0d", name,
                           phi2_pulses, phi1_pulses, phi1e_pulses, phi1d_pulses, phi1de_pulses, cycles, pairs));
        if (rt_width < 14 * HALF) fail($sformatf("%s: rt lasted %0.1f ns", name, rt_width));
    endtask

    task automatic report(input string name, input string extra = "");
        $display("%s: cycles %0d, code %0d, %0d transfers, rt %0.0f ns, D %0.1f ns%s", name, cycles, code,
                 phi2_pulses, rt_width, delay_count ? delay_sum / delay_count : 0.0, extra);
    endtask

    // a frame asked for from hold, with the cycle count and code changed while the line is empty
    task automatic frame(input int transfers, input logic [3:0] with_code, input string name);
        int rts;
        logic from_hold;
        @(negedge clk);
        from_hold = ready;
        cycles = transfers;
        code = with_code;
        delay_sum = 0;
        delay_count = 0;
        rts = rt_pulses;
        pulse_start();
        wait_for(READY, frame_limit());
        // from hold rt rises once; from idle the integrator already waits in rt
        if (rt_pulses != rts + from_hold) fail($sformatf("%s: %0d rt pulses", name, rt_pulses - rts));
        if (from_hold && start_d_low != 8 * 2 * HALF)
            fail($sformatf("%s: start_d low for %0.1f ns", name, start_d_low));
        check_frame(name);
        report(name);
    endtask

    task automatic all_off(input string name);
        if (outputs !== '0) fail($sformatf("%s: not every output is low", name));
    endtask

    task automatic summary();
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
    endtask

    initial begin
        #2ms;
        fail("the test did not finish");
        summary();
        $finish;
    end

    initial begin
        int rts, phi2s;
        realtime sleep_fall, en_rise, bias_wait;
        if ($test$plusargs("waves")) begin
            $dumpfile("build/logic/tb_logic.vcd");
            $dumpvars(0, tb_logic);
        end

        // reset
        #5 rst_n = 1'b0;
        // phasectl's flops clear on the first clock edge with en low
        #60 checking = 1'b1;
        #50 rst_n = 1'b1;
        #300;
        all_off("reset");
        $display("reset: every output low and known, asleep for 300 ns");

        // wake-up with start held high into an empty frame
        cycles = 0;
        start = 1'b1;
        @(negedge clk) sleep = 1'b0;
        sleep_fall = $realtime;
        @(posedge en);
        en_rise = $realtime;
        if (en_rise - sleep_fall > 2 * HALF) fail($sformatf("en rose %0.1f ns after sleep fell", en_rise - sleep_fall));
        wait_for(START_D, 20 * 2 * HALF);
        bias_wait = $realtime - en_rise;
        if (bias_wait != 10 * 2 * HALF) fail($sformatf("bias wait of %0.1f ns", bias_wait));
        wait_for(READY, 40 * 2 * HALF);
        @(negedge clk) start = 1'b0;
        if (rt_pulses != 1) fail($sformatf("cycles 0: %0d rt pulses", rt_pulses));
        check_frame("cycles 0");
        report("cycles 0", $sformatf(", en %0.0f ns after sleep, bias wait %0.0f ns", en_rise - sleep_fall, bias_wait));

        // frames from hold
        frame(1, 4'd0, "cycles 1");
        frame(3, 4'd8, "cycles 3");
        frame(64, 4'd0, "cycles 64");
        frame(64, 4'd15, "cycles 64");
        frame(255, 4'd0, "cycles 255");
        frame(255, 4'd15, "cycles 255");

        // hold lasts until the next start
        #10us;
        if (ready !== 1'b1 || done !== 1'b1) fail("hold: ready or done fell by itself");
        $display("hold: ready and done still high 10 us after the frame");

        // a start in the middle of a frame begins it again from rt
        @(negedge clk) cycles = 64;
        pulse_start();
        wait (phi2_pulses == 10);
        #30;
        rts = rt_pulses;
        pulse_start();
        wait_for(RT, 40 * 2 * HALF);
        if (ready) fail("start in a frame: ready during the new frame");
        if (start_d_low != 8 * 2 * HALF) fail($sformatf("start in a frame: start_d low for %0.1f ns", start_d_low));
        wait_for(READY, frame_limit());
        check_frame("start in a frame");
        report("start in a frame", $sformatf(", one rt after the start, start_d low %0.0f ns", start_d_low));

        // sleep in the middle of a frame turns every output off
        pulse_start();
        wait (phi2_pulses == 20);
        #60;
        @(negedge clk) sleep = 1'b1;
        #1;
        if (en !== 1'b0) fail("sleep in a frame: en still high 1 ns after sleep");
        #4;
        if (cleared_by_en !== '0) fail("sleep in a frame: a phase or done is high 5 ns after sleep");
        @(posedge clk) #1;
        all_off("sleep in a frame");
        phi2s = phi2_pulses;
        #2us;
        all_off("asleep");
        if (phi2_pulses != phi2s) fail("sleep in a frame: phases ran while asleep");
        $display("sleep in a frame: phases and done low 5 ns after sleep, start_d and ready at the next clock edge, all low for 2 us");

        // wake again with start high, a whole frame
        start = 1'b1;
        @(negedge clk) sleep = 1'b0;
        wait_for(READY, frame_limit() + 20 * 2 * HALF);
        @(negedge clk) start = 1'b0;
        check_frame("frame after sleep");
        report("frame after sleep");

        // reset in the middle of a frame turns every output off; the next frame is whole
        pulse_start();
        wait (phi2_pulses == 5);
        #70;
        rst_n = 1'b0;
        #5;
        all_off("reset in a frame");
        #100 rst_n = 1'b1;
        #500;
        if (en !== 1'b1 || start_d !== 1'b0) fail("reset in a frame: no wake-up into idle");
        frame(64, 4'd15, "frame after reset");

        if (arm_releases == 0) fail("arm was never released");
        $display("arm releases: %0d, each on a clock edge that passes no pulse", arm_releases);
        summary();
        $finish;
    end

endmodule
