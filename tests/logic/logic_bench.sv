//-----------------------------------------------------------------------
// logic_bench.sv    Controller around a behavioural loop, self-checking
//-----------------------------------------------------------------------
`timescale 1ps/1fs

module logic_bench;

    //-------------------------------------------------------------------
    // Model constants
    //-------------------------------------------------------------------
    localparam real FREF        = 250.0e6;
    localparam real VDD         = 0.70;
    localparam real F_FAST      = 6.6e9;
    localparam real F_SLOW      = 2.3e9;
    localparam real WINDOW_EDGE = 0.20;
    localparam real FORCE_TAU   = 160.0e-9;
    localparam real FORCE_SHARE = 0.4;
    localparam real LOOP_TAU    = 40.0e-9;
    localparam real LOCK_WINDOW = 8.0;
    localparam real TIME_LIMIT  = 2.0e9;

    //-------------------------------------------------------------------
    // Controller
    //-------------------------------------------------------------------
    `include "controller_harness.svh"

    //-------------------------------------------------------------------
    // Loop model
    //-------------------------------------------------------------------
    // The ring frequency falls as the band code rises and rises with
    // vctrl. The closed loop pulls vctrl towards the value that gives
    // N x 250 MHz and shrinks the phase error by a fixed factor a cycle,
    // or slips when that value lies outside the vctrl window.
    real   scale          = 1.0;
    real   slope          = 0.40;
    real   vctrl          = 0.0;
    real   zero           = 0.0;
    real   error_ps       = 0.0;
    real   start_error    = 40.0;
    bit    compared       = 1'b0;
    bit    next_inwin     = 1'b0;
    bit    override       = 1'b0;
    bit    override_value = 1'b0;
    bit    inject         = 1'b0;
    bit    inject_now     = 1'b0;
    int    failures       = 0;
    string case_name      = "start";

    function automatic real band_hz(int code);
        return scale * F_FAST * $pow(F_SLOW / F_FAST, real'(code) / 63.0);
    endfunction

    function automatic real ring_hz(int code, real v);
        return band_hz(code) * (1.0 + slope * (v - VDD / 2.0));
    endfunction

    function automatic real lock_voltage(int code, int n);
        return VDD / 2.0 + (real'(n) * FREF / band_hz(code) - 1.0) / slope;
    endfunction

    function automatic bit lockable(int code, int n);
        real v;
        v = lock_voltage(code, n);
        return v >= WINDOW_EDGE && v <= VDD - WINDOW_EDGE;
    endfunction

    // The model reads the controller's outputs as they stood during the
    // cycle that this edge ends.
    always @(posedge refclk) begin
        real force_step;
        real loop_step;
        real goal;
        force_step = 1.0 - $exp(-PERIOD * 1.0e-12 / FORCE_TAU);
        loop_step  = 1.0 - $exp(-PERIOD * 1.0e-12 / LOOP_TAU);

        // A forced vctrl sits between the tap and the filter zero, which
        // charges through the filter resistor.
        if (force_centre || force_low || force_high) begin
            goal  = force_centre ? VDD / 2.0 : force_low ? VDD * 0.25 / 0.70 : VDD * 0.45 / 0.70;
            zero  = zero + (goal - zero) * force_step;
            vctrl = goal + FORCE_SHARE * (zero - goal);
        end else if (!pump_hold && run) begin
            goal = lock_voltage(int'(band), 14 + int'(sel));
            if (goal < WINDOW_EDGE - 0.05) goal = WINDOW_EDGE - 0.05;
            if (goal > VDD - WINDOW_EDGE + 0.05) goal = VDD - WINDOW_EDGE + 0.05;
            vctrl = vctrl + (goal - vctrl) * loop_step;
            zero  = vctrl;
        end

        if (!pfd_clear && run && !div_reset) begin
            if (!compared) begin
                error_ps = start_error;
            end else if (lockable(int'(band), 14 + int'(sel))) begin
                error_ps = error_ps * 0.8;
            end else begin
                error_ps = error_ps + 150.0;
                if (error_ps > 2000.0) error_ps = error_ps - 4000.0;
            end
            compared   = 1'b1;
            next_inwin = override ? override_value : (error_ps < LOCK_WINDOW && error_ps > -LOCK_WINDOW);
        end else begin
            compared = 1'b0;
        end
    end

    // The window result follows the compare by 150 ps and is left as it
    // was while the PFD is held clear.
    always @(posedge refclk) begin
        #150.0;
        if (compared) inwin = next_inwin;
    end

    // Prescaler output. At sel = 0 it divides the ring by 2, otherwise
    // it averages N/7 ring cycles a period.
    always begin
        real half;
        if (run && !div_reset) begin
            half = 0.5e12 * (14.0 + real'(sel)) / 7.0 / ring_hz(int'(band), vctrl);
            if (inject_now && !pclk) begin
                inject_now = 1'b0;
                #(half / 3.0) pclk = 1'b1;
                #(half / 3.0) pclk = 1'b0;
                #(half / 3.0) pclk = 1'b1;
            end else begin
                #(half) pclk = ~pclk;
            end
        end else begin
            pclk = 1'b0;
            @(run or div_reset);
        end
    end

    // One extra prescaler pulse in the middle of the next high count
    always begin
        @(posedge force_high);
        if (inject) begin
            repeat (128 + 128) @(posedge refclk);
            inject     = 1'b0;
            inject_now = 1'b1;
        end
    end

    //-------------------------------------------------------------------
    // Checks
    //-------------------------------------------------------------------
    task automatic check(input bit ok, input string message);
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL %s: %s at %0.1f ns", case_name, message, $realtime / 1000.0);
        end
    endtask

    // Rules that hold in every case
    always @(negedge refclk) begin
        if (reset_n) begin
            if (int'(force_centre) + int'(force_low) + int'(force_high) > 1)
                check(1'b0, "two force switches on at once");
            if ((force_centre || force_low || force_high)
                && (sel != 3'd0 || !run || div_reset || !pfd_clear || !pump_hold))
                check(1'b0, "vctrl forced without the counting set-up");
            if (pfd_clear && lock) check(1'b0, "lock high with the PFD held clear");
        end
    end

    //-------------------------------------------------------------------
    // Register access
    //-------------------------------------------------------------------
    // A read returns the data a cycle after the access, on a falling edge.
    task automatic read_register(input logic [2:0] address, output logic [7:0] data);
        reg_en   = 1'b1;
        reg_we   = 1'b0;
        reg_addr = address;
        @(negedge refclk);
        reg_en = 1'b0;
        @(negedge refclk);
        data = reg_rdata;
    endtask

    //-------------------------------------------------------------------
    // Sequences
    //-------------------------------------------------------------------
    // Returns on the falling edge before the first rising edge that the
    // register window takes.
    task automatic start_reset(input real new_scale, input real new_slope);
        reset_n  = 1'b0;
        standby  = 1'b0;
        override = 1'b0;
        duty     = 4'd7;
        scale    = new_scale;
        slope    = new_slope;
        repeat (3) @(negedge refclk);
        vctrl    = 0.0;
        zero     = 0.0;
        error_ps = 0.0;
        inwin    = 1'b0;
        reset_n  = 1'b1;
        repeat (2) @(negedge refclk);
    endtask

    function automatic bit loop_closed();
        return run && gate && !div_reset && !pfd_clear && !pump_hold && !duty_hold
               && !force_centre && !force_low && !force_high;
    endfunction

    task automatic wait_closed(input int limit, output bit closed);
        int cycles;
        cycles = 0;
        while (!loop_closed() && cycles < limit) begin
            @(negedge refclk);
            cycles = cycles + 1;
        end
        closed = loop_closed();
        check(closed, $sformatf("loop not closed within %0d cycles", limit));
    endtask

    task automatic wait_lock(input int limit, output int cycles);
        cycles = 0;
        while (!lock && cycles < limit) begin
            @(negedge refclk);
            cycles = cycles + 1;
        end
        check(lock, $sformatf("no lock within %0d cycles", limit));
    endtask

    task automatic manual_start(input int n, input int code, input int trim_code);
        write_register(3'd0, 8'h60 | 8'(n));
        write_register(3'd1, 8'(code));
        write_register(3'd2, 8'(trim_code));
    endtask

    //-------------------------------------------------------------------
    // Expected calibration
    //-------------------------------------------------------------------
    function automatic real band_count(int code);
        return band_hz(code) / 2.0 * 128.0 * PERIOD * 1.0e-12;
    endfunction

    function automatic int nearest_band(int n);
        int  best;
        real error;
        real best_error;
        best       = 0;
        best_error = 1.0e9;
        for (int code = 0; code < 64; code++) begin
            error = band_count(code) - real'(n) * 64.0;
            if (error < 0.0) error = -error;
            if (error < best_error) begin
                best       = code;
                best_error = error;
            end
        end
        return best;
    endfunction

    function automatic real band_error(int code, int n);
        real error;
        error = band_count(code) - real'(n) * 64.0;
        return error < 0.0 ? -error : error;
    endfunction

    function automatic real expected_gain(int code);
        return band_hz(code) * slope * 0.20 / 2.0 * 256.0 * PERIOD * 1.0e-12;
    endfunction

    function automatic int trim_for(real gain, int n);
        int value;
        if (gain <= 0.0) return 63;
        value = int'($floor(292.6 * real'(n) / gain + 0.5)) - 24;
        if (value < 0) value = 0;
        if (value > 63) value = 63;
        return value;
    endfunction

    // Runs an automatic calibration and returns the codes read back.
    int calibration_cycles = 0;

    task automatic calibrate(input int n, input real new_scale, input real new_slope,
                             output logic [7:0] band_read, output logic [7:0] trim_read,
                             output logic [7:0] gain_read, output logic [7:0] status_read);
        bit  closed;
        real started;
        start_reset(new_scale, new_slope);
        started = $realtime;
        write_register(3'd0, 8'(n));
        wait_closed(3200, closed);
        calibration_cycles = int'(($realtime - started) / PERIOD);
        repeat (2) @(negedge refclk);
        read_register(3'd1, band_read);
        read_register(3'd2, trim_read);
        read_register(3'd5, gain_read);
        read_register(3'd3, status_read);
        check(int'(sel) == n - 14, $sformatf("sel %0d in the closed loop at N = %0d", sel, n));
        check(status_read[7:5] == 3'd5, $sformatf("state %0d after calibration", status_read[7:5]));
    endtask

    task automatic normal_calibration(input int n);
        logic [7:0] band_read;
        logic [7:0] trim_read;
        logic [7:0] gain_read;
        logic [7:0] status_read;
        int         best;
        int         cycles;
        real        gain_model;
        case_name = $sformatf("calibration N = %0d", n);
        calibrate(n, 1.0, 0.40, band_read, trim_read, gain_read, status_read);
        best = nearest_band(n);
        check(band_error(int'(band_read), n) <= band_error(best, n) + 2.0,
              $sformatf("band %0d chosen, nearest is %0d", band_read, best));
        gain_model = expected_gain(int'(band_read));
        check(real'(gain_read) >= gain_model - 2.0 && real'(gain_read) <= gain_model + 2.0,
              $sformatf("GAIN %0d against %0.1f", gain_read, gain_model));
        check(int'(trim_read) == trim_for(real'(gain_read), n),
              $sformatf("TRIM %0d, GAIN %0d gives %0d", trim_read, gain_read, trim_for(real'(gain_read), n)));
        check(status_read[2] && !status_read[3], $sformatf("cal_done %0d cal_fail %0d", status_read[2], status_read[3]));
        $display("note: N = %0d, band %0d (nearest %0d), GAIN %0d (model %0.1f), TRIM %0d, loop closed %0d cycles after reset",
                 n, band_read, best, gain_read, gain_model, trim_read, calibration_cycles + 2);
        wait_lock(60, cycles);
        check(!lol, "lol set by a normal lock");

        // BAND is read only without band_manual
        write_register(3'd1, 8'd5);
        read_register(3'd1, band_read);
        check(int'(band_read) == int'(band), "BAND readback differs from the band code");
        check(int'(band_read) != 5, "BAND write taken without band_manual");
    endtask

    //-------------------------------------------------------------------
    // Edge times
    //-------------------------------------------------------------------
    real t_standby_rise, t_standby_fall;
    real t_clear_rise, t_hold_rise, t_duty_rise, t_gate_fall, t_run_fall, t_reset_rise;
    real t_clear_fall, t_hold_fall, t_duty_fall, t_gate_rise, t_run_rise, t_reset_fall, t_lock_rise;

    always @(posedge pfd_clear) t_clear_rise = $realtime;
    always @(posedge pump_hold) t_hold_rise  = $realtime;
    always @(posedge duty_hold) t_duty_rise  = $realtime;
    always @(negedge gate)      t_gate_fall  = $realtime;
    always @(negedge run)       t_run_fall   = $realtime;
    always @(posedge div_reset) t_reset_rise = $realtime;
    always @(negedge pfd_clear) t_clear_fall = $realtime;
    always @(negedge pump_hold) t_hold_fall  = $realtime;
    always @(negedge duty_hold) t_duty_fall  = $realtime;
    always @(posedge gate)      t_gate_rise  = $realtime;
    always @(posedge run)       t_run_rise   = $realtime;
    always @(negedge div_reset) t_reset_fall = $realtime;
    always @(posedge lock)      t_lock_rise  = $realtime;

    task automatic clear_times();
        t_clear_rise = -1.0; t_hold_rise = -1.0; t_duty_rise = -1.0; t_gate_fall = -1.0;
        t_run_fall   = -1.0; t_reset_rise = -1.0; t_clear_fall = -1.0; t_hold_fall = -1.0;
        t_duty_fall  = -1.0; t_gate_rise = -1.0; t_run_rise = -1.0; t_reset_fall = -1.0;
        t_lock_rise  = -1.0;
    endtask

    function automatic bit near(real a, real b);
        return a - b < 1.0 && b - a < 1.0;
    endfunction

    //-------------------------------------------------------------------
    // Cases
    //-------------------------------------------------------------------
    task automatic gain_error_case();
        logic [7:0] band_a;
        logic [7:0] trim_a;
        logic [7:0] gain_a;
        logic [7:0] status_a;
        logic [7:0] band_b;
        logic [7:0] trim_b;
        logic [7:0] gain_b;
        logic [7:0] status_b;
        int         step;
        case_name = "one-count gain error";
        calibrate(16, 1.0, 0.40, band_a, trim_a, gain_a, status_a);
        inject = 1'b1;
        calibrate(16, 1.0, 0.40, band_b, trim_b, gain_b, status_b);
        check(!inject, "extra count not injected");
        $display("note: GAIN %0d gives TRIM %0d, GAIN %0d gives TRIM %0d", gain_a, trim_a, gain_b, trim_b);
        check(band_a == band_b, $sformatf("band %0d and %0d", band_a, band_b));
        check(int'(gain_b) == int'(gain_a) + 1, $sformatf("GAIN %0d with one extra count, %0d without", gain_b, gain_a));
        step = int'(trim_b) - int'(trim_a);
        check(step >= -1 && step <= 1, $sformatf("TRIM moved from %0d to %0d", trim_a, trim_b));
    endtask

    task automatic saturated_gain_case();
        logic [7:0] band_read;
        logic [7:0] trim_read;
        logic [7:0] gain_read;
        logic [7:0] status_read;
        case_name = "saturated gain";
        calibrate(16, 1.0, 1.6, band_read, trim_read, gain_read, status_read);
        check(gain_read == 8'd255, $sformatf("GAIN %0d, model gives %0.0f", gain_read, expected_gain(int'(band_read))));
        check(status_read[3], "cal_fail not set");
        check(trim_read == 8'd0, $sformatf("TRIM %0d", trim_read));
        check(loop_closed(), "loop not closed");
    endtask

    task automatic failing_calibration_case(input int n, input real new_scale, input int code);
        logic [7:0] band_read;
        logic [7:0] trim_read;
        logic [7:0] gain_read;
        logic [7:0] status_read;
        case_name = $sformatf("calibration that cannot succeed, N = %0d, scale %0.1f", n, new_scale);
        calibrate(n, new_scale, 0.40, band_read, trim_read, gain_read, status_read);
        check(int'(band_read) == code, $sformatf("band %0d kept, nearest is %0d", band_read, code));
        check(status_read[3], "cal_fail not set");
        repeat (20) @(negedge refclk);
        check(loop_closed(), "loop not closed");
        check(!lock, "lock with no band in range");
    endtask

    task automatic manual_start_case();
        real        released;
        bit         closed;
        int         cycles;
        int         code;
        logic [7:0] value;
        case_name = "manual start";
        start_reset(1.0, 0.40);
        released = $realtime;
        code = nearest_band(16);
        fork
            manual_start(16, code, 11);
            begin
                cycles = 0;
                while (!loop_closed() && cycles < 12) begin
                    @(negedge refclk);
                    check(!force_centre && !force_low && !force_high, "vctrl forced in a manual start");
                    cycles = cycles + 1;
                end
            end
        join
        wait_closed(12, closed);

        // the transistor benches place their reference against this edge
        check(near(t_clear_fall, released + 5.5 * PERIOD) && near(t_run_rise, t_clear_fall),
              $sformatf("manual start released %0.2f cycles after the window opened", (t_clear_fall - released) / PERIOD));
        check(band == 6'(code) && trim == 6'd11 && sel == 3'd2,
              $sformatf("codes %0d %0d %0d after a manual start", band, trim, sel));
        read_register(3'd3, value);
        check(!value[2] && !value[3], "cal_done or cal_fail set by a manual start");
        wait_lock(40, cycles);
        check(!lol, "lol set by the manual start");
        read_register(3'd0, value);
        check(value == 8'h70, $sformatf("CTRL reads %02h", value));

        // the window holds four edges, and a write on the fifth is late
        for (int delay = 3; delay <= 4; delay++) begin
            case_name = $sformatf("manual write on window edge %0d", delay + 1);
            start_reset(1.0, 0.40);
            repeat (delay) @(negedge refclk);
            write_register(3'd0, 8'h70);
            cycles = 0;
            while (!force_centre && !loop_closed() && cycles < 20) begin
                @(negedge refclk);
                cycles = cycles + 1;
            end
            if (delay == 3) check(loop_closed() && !force_centre, "a write on the fourth edge did not skip calibration");
            else            check(force_centre, "a write on the fifth edge skipped calibration");
        end
    endtask

    task automatic recalibration_case();
        logic [7:0] band_read;
        logic [7:0] trim_read;
        logic [7:0] gain_read;
        logic [7:0] status_read;
        bit         closed;
        int         cycles;
        case_name = "recalibration";
        calibrate(16, 1.0, 0.40, band_read, trim_read, gain_read, status_read);
        wait_lock(60, cycles);
        clear_times();
        write_register(3'd0, 8'h8f);
        cycles = 0;
        while (!force_centre && cycles < 10) begin
            @(negedge refclk);
            cycles = cycles + 1;
        end
        check(force_centre, "recalibrate did not start the band search");
        check(!lock && !lol, "lock not dropped, or lol set, by recalibrate");
        check(t_clear_rise > 0.0 && near(t_hold_rise, t_clear_rise) && near(t_duty_rise, t_clear_rise + PERIOD)
              && near(t_gate_fall, t_duty_rise + PERIOD), "loop not quieted in the standby entry order");
        wait_closed(3200, closed);
        repeat (2) @(negedge refclk);
        read_register(3'd1, band_read);
        read_register(3'd3, status_read);
        check(int'(band_read) == nearest_band(15) && sel == 3'd1,
              $sformatf("band %0d and sel %0d after recalibrating for N = 15", band_read, sel));
        check(status_read[2] && !status_read[3], "cal_done not set after recalibrating");
        wait_lock(60, cycles);
        check(!lol, "lol set by recalibrating");

        // with both codes manual, recalibrate closes on them at once
        write_register(3'd0, 8'h60 | 8'd15);
        write_register(3'd1, 8'(nearest_band(15)));
        write_register(3'd2, 8'd9);
        write_register(3'd0, 8'he0 | 8'd15);
        cycles = 0;
        while (cycles < 12) begin
            @(negedge refclk);
            check(!force_centre && !force_low && !force_high, "vctrl forced by a manual recalibrate");
            cycles = cycles + 1;
        end
        check(loop_closed() && trim == 6'd9, "manual recalibrate did not close on the written codes");
    endtask

    // Standby raised during calibration waits for the closed loop.
    task automatic standby_in_calibration_case();
        bit closed;
        int cycles;
        case_name = "standby during calibration";
        start_reset(1.0, 0.40);
        write_register(3'd0, 8'd16);
        repeat (600) @(negedge refclk);
        check(force_centre, "band search not running");
        standby = 1'b1;
        cycles  = 0;
        while (!(run && gate && !pfd_clear) && cycles < 3200) begin
            @(negedge refclk);
            cycles = cycles + 1;
        end
        check(run && gate && !pfd_clear, "loop never closed with standby high");
        clear_times();
        repeat (8) @(negedge refclk);
        check(t_clear_rise > 0.0 && !run && !gate && duty_hold && pfd_clear, "standby not entered once the loop closed");
        check(!lock && !lol, "lock or lol after entering standby from calibration");
        standby = 1'b0;
        wait_closed(6, closed);
        wait_lock(40, cycles);
        check(band == 6'(nearest_band(16)) && !lol, "band lost or lol set by standby during calibration");
    endtask

    // Each trial runs from lock. The pin is raised at a phase of the
    // reference and held for a length, some ending inside the entry.
    task automatic standby_trial(input real phase, input real length);
        logic [5:0] band_before;
        logic [5:0] trim_before;
        logic [2:0] sel_before;
        logic [3:0] duty_before;
        int         cycles;
        bit         full_entry;
        case_name = $sformatf("standby at %0.0f ps for %0.1f ns", phase, length / 1000.0);
        wait_lock(60, cycles);
        band_before = band;
        trim_before = trim;
        sel_before  = sel;
        duty_before = duty_code;
        start_error = 4.0;
        clear_times();

        @(posedge refclk);
        #(phase);
        standby        = 1'b1;
        t_standby_rise = $realtime;
        full_entry     = length > 6.0 * PERIOD;
        if (full_entry) begin
            #(5.0 * PERIOD);
            duty = 4'd12;
            #(length - 5.0 * PERIOD);
        end else begin
            #(length);
        end
        check(duty_code == duty_before, "duty code changed during standby");
        if (t_clear_rise > 0.0) check(!lock, "lock high in standby");
        standby        = 1'b0;
        t_standby_fall = $realtime;

        cycles = 0;
        while (!(loop_closed() && t_clear_fall > t_standby_rise) && cycles < 6) begin
            @(negedge refclk);
            cycles = cycles + 1;
        end
        check(loop_closed() && t_clear_fall > t_standby_rise, "loop not closed after exit");

        // entry order
        check(t_clear_rise > 0.0 && near(t_clear_rise, t_hold_rise), "PFD clear and pump hold not together");
        check(t_clear_rise - t_standby_rise <= 2.0 * PERIOD + 1.0, "entry later than two cycles after the pin");
        if (full_entry) begin
            check(near(t_duty_rise, t_clear_rise + PERIOD), "duty pump not held one cycle after the PFD clear");
            check(near(t_gate_fall, t_duty_rise + PERIOD), "gate not closed one cycle after the duty hold");
            check(near(t_run_fall, t_gate_fall + PERIOD) && near(t_reset_rise, t_run_fall),
                  "ring stop and divider reset not together after the gate");
            check(near(t_run_rise, t_gate_rise) && near(t_run_rise, t_reset_fall), "run, gate and divider not released together");
        end

        // exit order
        check(near(t_clear_fall, t_hold_fall), "PFD and pump not released together");
        if (full_entry) check(near(t_clear_fall, t_run_rise), "PFD released apart from the ring start");
        if (t_duty_rise > 0.0) check(near(t_duty_fall, t_clear_fall + PERIOD), "duty pump not released one cycle after exit");
        check(t_clear_fall - t_standby_fall <= 2.0 * PERIOD + 1.0,
              $sformatf("exit %0.2f ns after the pin", (t_clear_fall - t_standby_fall) / 1000.0));
        check(t_lock_rise < 0.0, "lock high at exit");

        // relock and held codes
        wait_lock(40, cycles);
        // The first compare comes one cycle after release and its result is
        // taken on the next edge, so eight cycles inside end nine after exit.
        check(near(t_lock_rise, t_clear_fall + 9.0 * PERIOD),
              $sformatf("lock %0.2f cycles after exit, not 9", (t_lock_rise - t_clear_fall) / PERIOD));
        check(!lol, "lol set by standby");
        check(band == band_before && trim == trim_before && sel == sel_before, "codes not held through standby");
        if (full_entry) begin
            repeat (4) @(negedge refclk);
            check(duty_code == 4'd12, "duty pin not taken after exit");
            duty = duty_before;
            repeat (4) @(negedge refclk);
        end
        start_error = 40.0;
    endtask

    task automatic standby_case();
        bit closed;
        int cycles;
        case_name = "standby";
        start_reset(1.0, 0.40);
        manual_start(16, nearest_band(16), 11);
        wait_closed(12, closed);
        wait_lock(40, cycles);
        standby_trial(300.0, 40.0 * PERIOD + 1300.0);
        standby_trial(1990.0, 7.0 * PERIOD + 700.0);
        standby_trial(2010.0, 7.0 * PERIOD + 2500.0);
        standby_trial(3990.0, 12.0 * PERIOD);
        standby_trial(10.0, 100.0 * PERIOD + 10.0);
        standby_trial(3500.0, 1500.0);
        standby_trial(2900.0, 1.0 * PERIOD + 500.0);
        standby_trial(500.0, 2.0 * PERIOD + 900.0);
    endtask

    // inwin is driven by pattern here, one value a compare
    task automatic drive_inwin(input bit value, input int count);
        override       = 1'b1;
        override_value = value;
        inwin          = value;
        repeat (count) @(posedge refclk);
        #300.0;
    endtask

    task automatic loss_of_lock_case();
        bit         closed;
        int         cycles;
        logic [7:0] value;
        case_name = "loss of lock";
        start_reset(1.0, 0.40);
        manual_start(16, nearest_band(16), 11);
        wait_closed(12, closed);
        wait_lock(40, cycles);

        drive_inwin(1'b1, 2);
        drive_inwin(1'b0, 3);
        check(lock && !lol, "lock dropped after three cycles outside");
        drive_inwin(1'b1, 1);
        drive_inwin(1'b0, 3);
        check(lock && !lol, "outside count not restarted by a cycle inside");
        drive_inwin(1'b0, 1);
        check(!lock && lol, "lock not dropped with lol after four cycles outside");
        drive_inwin(1'b1, 7);
        check(!lock, "lock after seven cycles inside");
        drive_inwin(1'b0, 1);
        drive_inwin(1'b1, 7);
        check(!lock, "inside count not restarted by a cycle outside");
        drive_inwin(1'b1, 1);
        check(lock, "no lock after eight cycles inside");
        check(lol, "lol not sticky");
        override = 1'b0;

        @(negedge refclk);
        write_register(3'd4, 8'h02);
        read_register(3'd3, value);
        check(!value[1] && !lol, "lol not cleared by CLEAR");
        check(value[0], "lock lost by CLEAR");

        // a phase disturbance drops lock and the loop pulls back in
        case_name = "loss of lock by a phase step";
        error_ps = error_ps + 60.0;
        cycles = 0;
        while (lock && cycles < 20) begin
            @(negedge refclk);
            cycles = cycles + 1;
        end
        check(!lock && lol, "a 60 ps step did not drop lock with lol");
        wait_lock(40, cycles);
    endtask

    task automatic read_all(output logic [7:0] values [6]);
        for (int address = 0; address < 6; address++) begin
            read_register(3'(address), values[address]);
        end
    endtask

    task automatic register_case();
        bit         closed;
        int         cycles;
        logic [7:0] earlier [6];
        logic [7:0] later [6];
        logic [7:0] value;
        case_name = "register input";
        start_reset(1.0, 0.40);
        manual_start(16, nearest_band(16), 11);
        wait_closed(12, closed);
        wait_lock(40, cycles);
        @(negedge refclk);
        read_all(earlier);

        for (int n = 0; n < 32; n++) begin
            if (n >= 14 && n <= 18) continue;
            write_register(3'd0, 8'h60 | 8'(n));
            read_register(3'd3, value);
            check(value[4], $sformatf("N = %0d not refused with cfg_err", n));
            read_register(3'd0, value);
            check(value == earlier[0], $sformatf("CTRL %02h after N = %0d", value, n));
            check(sel == 3'd2, $sformatf("sel %0d after N = %0d", sel, n));
            write_register(3'd4, 8'h10);
        end
        read_register(3'd3, value);
        check(!value[4], "cfg_err not cleared by CLEAR");

        write_register(3'd3, 8'hff);
        write_register(3'd5, 8'haa);
        write_register(3'd6, 8'hff);
        write_register(3'd7, 8'hff);
        read_all(later);
        for (int address = 0; address < 6; address++) begin
            check(later[address] == earlier[address],
                  $sformatf("register %0d reads %02h after read-only writes, was %02h", address, later[address], earlier[address]));
        end

        // writes during standby
        case_name = "register writes in standby";
        write_register(3'd0, 8'h0d);
        read_register(3'd3, value);
        check(value[4], "cfg_err not set before standby");
        read_all(earlier);
        standby = 1'b1;
        repeat (8) @(negedge refclk);
        write_register(3'd0, 8'h72);
        write_register(3'd1, 8'h03);
        write_register(3'd2, 8'h05);
        write_register(3'd4, 8'h12);
        write_register(3'd0, 8'h0d);
        repeat (2) @(negedge refclk);
        standby = 1'b0;
        wait_closed(6, closed);
        wait_lock(40, cycles);
        read_all(later);
        check(later[0] == earlier[0] && later[1] == earlier[1] && later[2] == earlier[2] && later[5] == earlier[5],
              "a write during standby was taken");
        check(later[3][4:1] == earlier[3][4:1], "STATUS flags changed by writes during standby");
        check(band == earlier[1][5:0] && trim == earlier[2][5:0] && sel == 3'd2, "codes changed by writes during standby");

        // a refused N during standby sets nothing
        write_register(3'd4, 8'h10);
        standby = 1'b1;
        repeat (8) @(negedge refclk);
        write_register(3'd0, 8'h0d);
        repeat (2) @(negedge refclk);
        standby = 1'b0;
        wait_closed(6, closed);
        read_register(3'd3, value);
        check(!value[4], "cfg_err set by a write during standby");
    endtask

    //-------------------------------------------------------------------
    // Run
    //-------------------------------------------------------------------
    initial begin
        normal_calibration(14);
        normal_calibration(18);
        gain_error_case();
        saturated_gain_case();
        manual_start_case();
        recalibration_case();
        standby_in_calibration_case();
        failing_calibration_case(18, 0.6, 0);
        failing_calibration_case(14, 2.2, 63);
        standby_case();
        loss_of_lock_case();
        register_case();
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        failures = failures + 1;
        $display("FAIL %s: bench time limit reached", case_name);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
