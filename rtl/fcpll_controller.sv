//-----------------------------------------------------------------------
// fcpll_controller.sv    Calibration, lock, standby and register controller
//-----------------------------------------------------------------------

module fcpll_controller (
    input  logic       refclk,
    input  logic       reset_n,
    input  logic       standby,
    input  logic [3:0] duty,
    input  logic       reg_en,
    input  logic       reg_we,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       inwin,
    input  logic       pclk,
    output logic [5:0] band,
    output logic [5:0] trim,
    output logic [2:0] sel,
    output logic [3:0] duty_code,
    output logic       run,
    output logic       div_reset,
    output logic       pfd_clear,
    output logic       pump_hold,
    output logic       duty_hold,
    output logic       gate,
    output logic       force_centre,
    output logic       force_low,
    output logic       force_high,
    output logic       lock,
    output logic       lol,
    output logic [7:0] reg_rdata
);

    //-------------------------------------------------------------------
    // Constants
    //-------------------------------------------------------------------
    localparam int COUNT_WIDTH  = 14;
    localparam int WAIT_CYCLES  = 4;
    localparam int WINDOW_BAND  = 128;
    localparam int WINDOW_GAIN  = 256;
    localparam int LOCK_COUNT   = 8;
    localparam int UNLOCK_COUNT = 4;

    // Settling before a count, in reference cycles. vctrl follows a forced
    // step through the filter zero (about 110 ns at tt and 160 ns at ss), so
    // a 0.2 V step needs 512 ns to leave under 0.35 % of error in the gain
    // count. The first force pulls vctrl up from the supply ramp and waits
    // twice as long. A band step leaves vctrl where it was.
    localparam int SETTLE_START = 256;
    localparam int SETTLE_FORCE = 128;
    localparam int SETTLE_BAND  = 4;

    // Trim arithmetic: (24 + trim) x 7 uA = 292.6 x N / GAIN units, so
    // trim = round(2926 N / (10 GAIN)) - 24 = (5852 N + 10 GAIN) / (20 GAIN) - 24.
    localparam int TRIM_SCALE    = 5852;
    localparam int TRIM_OFFSET   = 24;
    localparam int QUOTIENT_BITS = 17;

    localparam logic [2:0] ADDR_CTRL   = 3'd0;
    localparam logic [2:0] ADDR_BAND   = 3'd1;
    localparam logic [2:0] ADDR_TRIM   = 3'd2;
    localparam logic [2:0] ADDR_STATUS = 3'd3;
    localparam logic [2:0] ADDR_CLEAR  = 3'd4;
    localparam logic [2:0] ADDR_GAIN   = 3'd5;

    typedef enum logic [2:0] {
        STATE_WAIT    = 3'd0,
        STATE_SEARCH  = 3'd1,
        STATE_GAIN    = 3'd2,
        STATE_TRIM    = 3'd3,
        STATE_CLOSE   = 3'd4,
        STATE_LOOP    = 3'd5,
        STATE_STANDBY = 3'd6,
        STATE_WAKE    = 3'd7
    } state_t;

    typedef enum logic [1:0] {
        MEASURE_IDLE   = 2'd0,
        MEASURE_SETTLE = 2'd1,
        MEASURE_COUNT  = 2'd2,
        MEASURE_DRAIN  = 2'd3
    } measure_t;

    //-------------------------------------------------------------------
    // Reset and input synchronisers
    //-------------------------------------------------------------------
    logic rst_n;
    logic standby_sync;
    logic busy_sync;
    logic counter_busy;

    synchroniser reset_synchroniser (
        .clock   (refclk),
        .reset_n (reset_n),
        .d       (1'b1),
        .q       (rst_n)
    );

    // The standby pin's second stage takes the falling edge, so an exit
    // reaches run within two reference cycles of the pin with half a cycle
    // to resolve. Two rising-edge stages would take up to 12 ns, past the
    // 10 ns wake time.
    logic standby_meta;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) standby_meta <= 1'b0;
        else        standby_meta <= standby;
    end

    always_ff @(negedge refclk or negedge rst_n) begin
        if (!rst_n) standby_sync <= 1'b0;
        else        standby_sync <= standby_meta;
    end

    synchroniser busy_synchroniser (
        .clock   (refclk),
        .reset_n (rst_n),
        .d       (counter_busy),
        .q       (busy_sync)
    );

    //-------------------------------------------------------------------
    // Frequency counter
    //-------------------------------------------------------------------
    logic                   count_enable;
    logic [COUNT_WIDTH-1:0] counter_value;

    frequency_counter counter (
        .pclk    (pclk),
        .reset_n (rst_n),
        .enable  (count_enable),
        .busy    (counter_busy),
        .count   (counter_value)
    );

    //-------------------------------------------------------------------
    // Count window
    //-------------------------------------------------------------------
    // A window whose busy never rose saw no prescaler edge, so it reads 0.
    // The drain wait is bounded in case the ring stops inside a window.
    measure_t               measure_phase;
    logic                   measure_start;
    logic [8:0]             measure_settle;
    logic [8:0]             measure_window;
    logic                   measure_done;
    logic [COUNT_WIDTH-1:0] measured;
    logic [8:0]             measure_timer;
    logic                   seen_busy;

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            measure_phase <= MEASURE_IDLE;
            measure_timer <= '0;
            measure_done  <= 1'b0;
            measured      <= '0;
            count_enable  <= 1'b0;
            seen_busy     <= 1'b0;
        end else begin
            measure_done <= 1'b0;
            case (measure_phase)
                MEASURE_IDLE: begin
                    if (measure_start) begin
                        measure_timer <= measure_settle;
                        measure_phase <= MEASURE_SETTLE;
                    end
                end
                MEASURE_SETTLE: begin
                    if (measure_timer == 9'd0) begin
                        count_enable  <= 1'b1;
                        seen_busy     <= 1'b0;
                        measure_timer <= measure_window - 9'd1;
                        measure_phase <= MEASURE_COUNT;
                    end else begin
                        measure_timer <= measure_timer - 9'd1;
                    end
                end
                MEASURE_COUNT: begin
                    if (busy_sync) seen_busy <= 1'b1;
                    if (measure_timer == 9'd0) begin
                        count_enable  <= 1'b0;
                        measure_timer <= 9'd15;
                        measure_phase <= MEASURE_DRAIN;
                    end else begin
                        measure_timer <= measure_timer - 9'd1;
                    end
                end
                MEASURE_DRAIN: begin
                    if (!busy_sync || measure_timer == 9'd0) begin
                        measured      <= seen_busy ? counter_value : '0;
                        measure_done  <= 1'b1;
                        measure_phase <= MEASURE_IDLE;
                    end else begin
                        measure_timer <= measure_timer - 9'd1;
                    end
                end
            endcase
        end
    end

    //-------------------------------------------------------------------
    // Sequencer state and registers
    //-------------------------------------------------------------------
    state_t                 state;
    logic [2:0]             step;
    logic [4:0]             divide;
    logic                   band_manual;
    logic                   trim_manual;
    logic                   recalibrate;
    logic                   cal_done;
    logic                   cal_fail;
    logic                   cfg_err;
    logic [7:0]             gain;
    logic [8:0]             wait_timer;

    // band search
    logic [2:0]             search_bit;
    logic [5:0]             search_kept;
    logic                   search_extra;
    logic                   fast_valid;
    logic [5:0]             fast_band;
    logic [COUNT_WIDTH-1:0] fast_count;
    logic                   slow_valid;
    logic [5:0]             slow_band;
    logic [COUNT_WIDTH-1:0] slow_count;
    logic [COUNT_WIDTH-1:0] count_low;

    // trim division
    logic [16:0]            dividend;
    logic [12:0]            remainder;
    logic [12:0]            divisor;
    logic [16:0]            quotient;
    logic [4:0]             divide_count;

    // lock detection
    logic [3:0]             in_count;
    logic [2:0]             out_count;
    logic                   clear_last;

    // duty pin
    logic [3:0]             duty_meta;
    logic [3:0]             duty_sample;

    //-------------------------------------------------------------------
    // Derived values
    //-------------------------------------------------------------------
    logic [COUNT_WIDTH-1:0] target;
    logic [COUNT_WIDTH-1:0] tolerance;
    logic                   measured_fast;
    logic [COUNT_WIDTH-1:0] fast_error;
    logic [COUNT_WIDTH-1:0] slow_error;
    logic                   choose_fast;
    logic [COUNT_WIDTH:0]   difference;
    logic [13:0]            shifted;
    logic [16:0]            numerator;
    logic                   standby_active;
    logic                   config_open;
    logic                   write;
    logic                   divide_valid;
    logic                   detect;
    logic                   sample_valid;

    // Count of the divide-by-2 prescaler over 128 cycles at N x 250 MHz
    // is N x 64. The search accepts a band within 1/32 of that, about
    // half the tuning range of the slowest-tuning band.
    assign target        = {{(COUNT_WIDTH-11){1'b0}}, divide, 6'd0};
    assign tolerance     = target >> 5;
    assign measured_fast = measured > target;
    assign fast_error    = fast_count - target;
    assign slow_error    = target - slow_count;
    assign choose_fast   = fast_valid && (!slow_valid || fast_error <= slow_error);
    assign difference    = {1'b0, measured} - {1'b0, count_low};
    assign shifted       = {remainder, dividend[16]};
    assign numerator     = 17'(TRIM_SCALE * int'(divide)) + 17'(10 * int'(gain));

    assign standby_active = standby_sync || state == STATE_STANDBY || state == STATE_WAKE;
    assign config_open    = ((state == STATE_WAIT && step != 3'(WAIT_CYCLES)) || state == STATE_LOOP)
                            && !standby_active;
    assign write          = reg_en && reg_we && !standby_active;
    assign divide_valid   = reg_wdata[4:0] >= 5'd14 && reg_wdata[4:0] <= 5'd18;
    assign detect         = state == STATE_LOOP || state == STATE_WAKE;
    assign sample_valid   = !pfd_clear && !clear_last;

    //-------------------------------------------------------------------
    // Sequencer
    //-------------------------------------------------------------------
    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= STATE_WAIT;
            step          <= '0;
            divide        <= 5'd16;
            band_manual   <= 1'b0;
            trim_manual   <= 1'b0;
            recalibrate   <= 1'b0;
            cal_done      <= 1'b0;
            cal_fail      <= 1'b0;
            cfg_err       <= 1'b0;
            gain          <= '0;
            wait_timer    <= '0;
            band          <= 6'd32;
            trim          <= 6'd32;
            sel           <= 3'd2;
            run           <= 1'b0;
            div_reset     <= 1'b1;
            pfd_clear     <= 1'b1;
            pump_hold     <= 1'b1;
            duty_hold     <= 1'b1;
            gate          <= 1'b0;
            force_centre  <= 1'b0;
            force_low     <= 1'b0;
            force_high    <= 1'b0;
            lock          <= 1'b0;
            lol           <= 1'b0;
            measure_start <= 1'b0;
            measure_settle <= '0;
            measure_window <= '0;
            search_bit    <= '0;
            search_kept   <= '0;
            search_extra  <= 1'b0;
            fast_valid    <= 1'b0;
            fast_band     <= '0;
            fast_count    <= '0;
            slow_valid    <= 1'b0;
            slow_band     <= '0;
            slow_count    <= '0;
            count_low     <= '0;
            dividend      <= '0;
            remainder     <= '0;
            divisor       <= '0;
            quotient      <= '0;
            divide_count  <= '0;
            in_count      <= '0;
            out_count     <= '0;
            clear_last    <= 1'b1;
        end else begin
            measure_start <= 1'b0;
            clear_last    <= pfd_clear;

            //-----------------------------------------------------------
            // Register writes
            //-----------------------------------------------------------
            if (write) begin
                case (reg_addr)
                    ADDR_CTRL: begin
                        if (!divide_valid) begin
                            cfg_err <= 1'b1;
                        end else if (config_open) begin
                            divide      <= reg_wdata[4:0];
                            band_manual <= reg_wdata[5];
                            trim_manual <= reg_wdata[6];
                            recalibrate <= reg_wdata[7] && state == STATE_LOOP;
                            sel         <= 3'(reg_wdata[4:0] - 5'd14);
                        end
                    end
                    ADDR_BAND: if (config_open && band_manual) band <= reg_wdata[5:0];
                    ADDR_TRIM: if (config_open && trim_manual) trim <= reg_wdata[5:0];
                    ADDR_CLEAR: begin
                        if (reg_wdata[1]) lol     <= 1'b0;
                        if (reg_wdata[4]) cfg_err <= 1'b0;
                    end
                    default: ;
                endcase
            end

            //-----------------------------------------------------------
            // Lock detection
            //-----------------------------------------------------------
            // A sample counts only when the PFD was free at the compare
            // it reports, so a window result left from before a clear is
            // never counted.
            if (!detect) begin
                lock      <= 1'b0;
                in_count  <= '0;
                out_count <= '0;
            end else if (sample_valid) begin
                if (inwin) begin
                    out_count <= '0;
                    if (!lock) begin
                        if (in_count == 4'(LOCK_COUNT - 1)) lock <= 1'b1;
                        in_count <= in_count + 4'd1;
                    end
                end else begin
                    in_count <= '0;
                    if (lock) begin
                        if (out_count == 3'(UNLOCK_COUNT - 1)) begin
                            lock      <= 1'b0;
                            lol       <= 1'b1;
                            out_count <= '0;
                        end else begin
                            out_count <= out_count + 3'd1;
                        end
                    end
                end
            end

            //-----------------------------------------------------------
            // States
            //-----------------------------------------------------------
            case (state)
                // register writes on the first four edges are in time
                STATE_WAIT: begin
                    step <= step + 3'd1;
                    if (step == 3'(WAIT_CYCLES)) begin
                        step <= '0;
                        if (band_manual && trim_manual) begin
                            // ring already stopped and divider held since reset
                            state <= STATE_CLOSE;
                            step  <= 3'd1;
                        end else begin
                            state <= STATE_SEARCH;
                        end
                    end
                end

                STATE_SEARCH: begin
                    case (step)
                        // quiet the loop as on standby entry
                        3'd0: begin
                            pfd_clear <= 1'b1;
                            pump_hold <= 1'b1;
                            step      <= 3'd1;
                        end
                        3'd1: begin
                            duty_hold <= 1'b1;
                            step      <= 3'd2;
                        end
                        3'd2: begin
                            gate <= 1'b0;
                            step <= 3'd3;
                        end

                        // ring on at the window centre
                        3'd3: begin
                            cal_done <= 1'b0;
                            cal_fail <= 1'b0;
                            step     <= '0;
                            if (band_manual && trim_manual) begin
                                state <= STATE_CLOSE;
                            end else begin
                                run            <= 1'b1;
                                div_reset      <= 1'b0;
                                sel            <= 3'd0;
                                force_centre   <= 1'b1;
                                search_bit     <= 3'd5;
                                search_kept    <= '0;
                                search_extra   <= 1'b0;
                                fast_valid     <= 1'b0;
                                slow_valid     <= 1'b0;
                                measure_settle <= 9'(SETTLE_START);
                                measure_window <= 9'(WINDOW_BAND);
                                if (band_manual) begin
                                    state <= STATE_GAIN;
                                end else begin
                                    band          <= 6'd32;
                                    measure_start <= 1'b1;
                                    step          <= 3'd4;
                                end
                            end
                        end

                        // successive approximation, slower as the code rises
                        3'd4: begin
                            if (measure_done) begin
                                if (measured_fast) begin
                                    fast_valid  <= 1'b1;
                                    fast_band   <= band;
                                    fast_count  <= measured;
                                    search_kept <= band;
                                end else begin
                                    slow_valid  <= 1'b1;
                                    slow_band   <= band;
                                    slow_count  <= measured;
                                end
                                measure_settle <= 9'(SETTLE_BAND);
                                if (search_extra) begin
                                    step <= 3'd5;
                                end else if (search_bit != 3'd0) begin
                                    band          <= (measured_fast ? band : search_kept)
                                                   | (6'd1 << (search_bit - 3'd1));
                                    search_bit    <= search_bit - 3'd1;
                                    measure_start <= 1'b1;
                                end else if (!fast_valid && !measured_fast) begin
                                    // every band tried was slow, and band 0 was not tried
                                    band          <= 6'd0;
                                    search_extra  <= 1'b1;
                                    measure_start <= 1'b1;
                                end else begin
                                    step <= 3'd5;
                                end
                            end
                        end

                        // nearest band
                        3'd5: begin
                            band <= choose_fast ? fast_band : slow_band;
                            if ((choose_fast ? fast_error : slow_error) > tolerance) cal_fail <= 1'b1;
                            step <= '0;
                            if (trim_manual) begin
                                cal_done <= 1'b1;
                                state    <= STATE_CLOSE;
                            end else begin
                                state    <= STATE_GAIN;
                            end
                        end

                        default: step <= '0;
                    endcase
                end

                STATE_GAIN: begin
                    case (step)
                        3'd0: begin
                            force_centre   <= 1'b0;
                            force_low      <= 1'b1;
                            measure_settle <= 9'(band_manual ? SETTLE_START : SETTLE_FORCE);
                            measure_window <= 9'(WINDOW_GAIN);
                            measure_start  <= 1'b1;
                            step           <= 3'd1;
                        end
                        3'd1: begin
                            if (measure_done) begin
                                count_low      <= measured;
                                force_low      <= 1'b0;
                                force_high     <= 1'b1;
                                measure_settle <= 9'(SETTLE_FORCE);
                                measure_start  <= 1'b1;
                                step           <= 3'd2;
                            end
                        end
                        3'd2: begin
                            if (measure_done) begin
                                if (difference[COUNT_WIDTH] || difference == '0) begin
                                    gain     <= '0;
                                    cal_fail <= 1'b1;
                                end else if (difference > 255) begin
                                    gain     <= 8'd255;
                                    cal_fail <= 1'b1;
                                end else begin
                                    gain <= difference[7:0];
                                end
                                force_high   <= 1'b0;
                                force_centre <= 1'b1;
                                state        <= STATE_TRIM;
                                step         <= '0;
                            end
                        end
                        default: step <= '0;
                    endcase
                end

                STATE_TRIM: begin
                    if (wait_timer != '0) wait_timer <= wait_timer - 9'd1;
                    case (step)
                        3'd0: begin
                            wait_timer   <= 9'(SETTLE_FORCE);
                            dividend     <= numerator;
                            remainder    <= '0;
                            divisor      <= 13'(20 * int'(gain));
                            quotient     <= '0;
                            divide_count <= 5'(QUOTIENT_BITS);
                            if (gain == '0) begin
                                trim <= 6'd63;
                                step <= 3'd3;
                            end else begin
                                step <= 3'd1;
                            end
                        end

                        // restoring division, one quotient bit a cycle
                        3'd1: begin
                            dividend <= dividend << 1;
                            if (shifted >= {1'b0, divisor}) begin
                                remainder <= 13'(shifted - {1'b0, divisor});
                                quotient  <= {quotient[15:0], 1'b1};
                            end else begin
                                remainder <= shifted[12:0];
                                quotient  <= {quotient[15:0], 1'b0};
                            end
                            divide_count <= divide_count - 5'd1;
                            if (divide_count == 5'd1) step <= 3'd2;
                        end

                        3'd2: begin
                            if (quotient < 17'(TRIM_OFFSET)) begin
                                trim <= 6'd0;
                            end else if (quotient > 17'(TRIM_OFFSET + 63)) begin
                                trim <= 6'd63;
                            end else begin
                                trim <= 6'(quotient - 17'(TRIM_OFFSET));
                            end
                            step <= 3'd3;
                        end

                        // vctrl back at the centre before the loop closes
                        3'd3: begin
                            if (wait_timer == '0) begin
                                cal_done <= 1'b1;
                                state    <= STATE_CLOSE;
                                step     <= '0;
                            end
                        end
                        default: step <= '0;
                    endcase
                end

                // Closing stops the ring and holds the divider for one
                // cycle, then releases everything as a standby exit does.
                STATE_CLOSE: begin
                    case (step)
                        3'd0: begin
                            force_centre <= 1'b0;
                            force_low    <= 1'b0;
                            force_high   <= 1'b0;
                            sel          <= 3'(divide - 5'd14);
                            run          <= 1'b0;
                            div_reset    <= 1'b1;
                            step         <= 3'd1;
                        end
                        default: begin
                            run       <= 1'b1;
                            gate      <= 1'b1;
                            div_reset <= 1'b0;
                            pfd_clear <= 1'b0;
                            pump_hold <= 1'b0;
                            state     <= STATE_WAKE;
                            step      <= '0;
                        end
                    endcase
                end

                STATE_LOOP: begin
                    if (standby_sync) begin
                        pfd_clear   <= 1'b1;
                        pump_hold   <= 1'b1;
                        lock        <= 1'b0;
                        in_count    <= '0;
                        out_count   <= '0;
                        recalibrate <= 1'b0;
                        state       <= STATE_STANDBY;
                        step        <= 3'd1;
                    end else if (recalibrate) begin
                        recalibrate <= 1'b0;
                        state       <= STATE_SEARCH;
                        step        <= '0;
                    end
                end

                // Exit is taken from any step of the entry.
                STATE_STANDBY: begin
                    if (!standby_sync) begin
                        run       <= 1'b1;
                        gate      <= 1'b1;
                        div_reset <= 1'b0;
                        pfd_clear <= 1'b0;
                        pump_hold <= 1'b0;
                        state     <= STATE_WAKE;
                        step      <= '0;
                    end else begin
                        case (step)
                            3'd1: begin
                                duty_hold <= 1'b1;
                                step      <= 3'd2;
                            end
                            3'd2: begin
                                gate <= 1'b0;
                                step <= 3'd3;
                            end
                            3'd3: begin
                                run       <= 1'b0;
                                div_reset <= 1'b1;
                                step      <= 3'd4;
                            end
                            default: ;
                        endcase
                    end
                end

                STATE_WAKE: begin
                    duty_hold <= 1'b0;
                    state     <= STATE_LOOP;
                end

                default: state <= STATE_WAIT;
            endcase
        end
    end

    //-------------------------------------------------------------------
    // Duty code
    //-------------------------------------------------------------------
    // The pin is taken only when two samples agree, so a code changing
    // across a reference edge never reaches the pump half-written.
    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            duty_meta   <= 4'd7;
            duty_sample <= 4'd7;
            duty_code   <= 4'd7;
        end else begin
            duty_meta   <= duty;
            duty_sample <= duty_meta;
            if (!standby_active && duty_sample == duty_meta) duty_code <= duty_sample;
        end
    end

    //-------------------------------------------------------------------
    // Register reads
    //-------------------------------------------------------------------
    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else if (reg_en && !reg_we) begin
            case (reg_addr)
                ADDR_CTRL:   reg_rdata <= {1'b0, trim_manual, band_manual, divide};
                ADDR_BAND:   reg_rdata <= {2'b00, band};
                ADDR_TRIM:   reg_rdata <= {2'b00, trim};
                ADDR_STATUS: reg_rdata <= {state, cfg_err, cal_fail, cal_done, lol, lock};
                ADDR_GAIN:   reg_rdata <= gain;
                default:     reg_rdata <= '0;
            endcase
        end
    end

endmodule
