// ----------------------------------------------------------------------------
// melsi_control.sv  --  conversion sequencer and RSD digit adder
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module melsi_control (
    input  logic        clk,
    input  logic        clkd,
    input  logic        clkm,
    input  logic        rst_n,
    input  logic        p,
    input  logic        q,

    // memory switches, closed on CLKD and opened on CLK
    output logic        mn1,
    output logic        mn1b,
    output logic        mn2,
    output logic        mn2b,
    output logic        mp3,
    output logic        mp3b,
    output logic        ma1,
    output logic        ma1b,
    output logic        ma2,
    output logic        ma2b,

    // routing and steering, made on CLKD and broken on CLKM
    output logic        t1s,
    output logic        t1c,
    output logic        t2s,
    output logic        t2i,
    output logic        cvd,
    output logic        r1s,
    output logic        r1r,
    output logic        r1d,
    output logic        r2s,
    output logic        r2r,
    output logic        r2d,
    output logic        rid,

    // conveyor output and comparator
    output logic        cvon,
    output logic        cen,
    output logic        stb,

    output logic [11:0] dout,
    output logic        drdy,
    output logic        err
);

    localparam int PERIODS = 32;
    localparam int MEMORIES = 5;
    localparam int ROUTES = 12;

    // period counter
    logic [4:0] period;
    logic [4:0] period_next;

    assign period_next = (period == PERIODS - 1) ? 5'd0 : period + 5'd1;

    function automatic logic is_ph1(input logic [4:0] n);
        return n >= 2 && n <= 29 && (n % 3) == 2;
    endfunction

    function automatic logic is_ph2(input logic [4:0] n);
        return n >= 3 && n <= 30 && (n % 3) == 0;
    endfunction

    function automatic logic is_ph3(input logic [4:0] n);
        return n >= 4 && n <= 31 && (n % 3) == 1;
    endfunction

    // comparison periods: PH2 of every cycle and period 1 (eleventh digit)
    function automatic logic is_compare(input logic [4:0] n);
        return is_ph2(n) || n == 5'd1;
    endfunction

    // captured digits, and the digits as captured at this edge
    logic p_cap;
    logic q_cap;
    logic p_take;
    logic q_take;

    assign p_take = is_compare(period) ? p : p_cap;
    assign q_take = is_compare(period) ? q : q_cap;

    // schedule of the coming period
    logic [MEMORIES-1:0] memory_next;
    logic [ROUTES-1:0]   route_next;
    logic                cvon_next;
    logic                cen_next;

    // Ir1 is refreshed in period 1 and Ir2 in period 2. Period 0 sends both
    // references to their dumps whatever the last word was, so each refresh
    // starts from a state that does not follow the data: a refresh straight
    // after period 31, whose steering follows the tenth digit, would carry
    // that digit onto the adjust gate through the charge of the IREF line.
    // Period 3 uses neither, so the IREF line settles before the first use.
    // After reset the first conversion also refreshes Ir1 in every PH2 and
    // Ir2 in every PH1, so that references far from IREF at power-up have
    // converged before the first word that counts.
    logic startup;
    logic started;

    logic r1s_next, r1r_next, r2s_next, r2r_next;

    assign r1s_next = is_ph3(period_next) && p_take;
    assign r1r_next = period_next == 5'd1 || (startup && is_ph2(period_next));
    assign r2s_next = is_ph3(period_next) && q_take;
    assign r2r_next = period_next == 5'd2 || (startup && is_ph1(period_next));

    always_comb begin
        memory_next[0] = period_next == 5'd0 || is_ph1(period_next);
        memory_next[1] = !(period_next == 5'd1 || is_ph3(period_next));
        memory_next[2] = period_next == 5'd1 || is_ph3(period_next);
        memory_next[3] = r1r_next;
        memory_next[4] = r2r_next;

        route_next[0]  = period_next == 5'd0 || is_ph1(period_next) || is_ph3(period_next);
        route_next[1]  = period_next == 5'd1 || is_ph2(period_next);
        route_next[2]  = period_next == 5'd1 || is_ph2(period_next) || is_ph3(period_next);
        route_next[3]  = period_next == 5'd0;
        route_next[4]  = period_next == 5'd30 || period_next == 5'd31;
        route_next[5]  = r1s_next;
        route_next[6]  = r1r_next;
        route_next[7]  = !(r1s_next || r1r_next);
        route_next[8]  = r2s_next;
        route_next[9]  = r2r_next;
        route_next[10] = !(r2s_next || r2r_next);
        route_next[11] = !(r1r_next || r2r_next);

        cvon_next = period_next >= 5'd30 || period_next == 5'd0;
        cen_next  = period_next <= 5'd1 || is_ph1(period_next) || is_ph2(period_next);
    end

    // CLK domain
    logic [MEMORIES-1:0] memory_clk;
    logic [ROUTES-1:0]   route_clk;
    logic [11:0]         sum;
    logic                have_word;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            period     <= 5'd31;
            memory_clk <= '0;
            route_clk  <= '0;
            cvon       <= 1'b0;
            cen        <= 1'b0;
            p_cap      <= 1'b0;
            q_cap      <= 1'b0;
            sum        <= '0;
            dout       <= '0;
            drdy       <= 1'b0;
            err        <= 1'b0;
            have_word  <= 1'b0;
            startup    <= 1'b1;
            started    <= 1'b0;
        end else begin
            period     <= period_next;
            memory_clk <= memory_next;
            route_clk  <= route_next;
            cvon       <= cvon_next;
            cen        <= cen_next;
            drdy       <= 1'b0;

            if (is_compare(period)) begin
                p_cap <= p;
                q_cap <= q;
                if (!p && q && (period != 5'd1 || have_word))
                    err <= 1'b1;
            end

            // digit adder: d1 starts the word, d11 closes the previous one
            if (period == 5'd3)
                sum <= {11'd0, p} + {11'd0, q};
            else if (is_ph2(period))
                sum <= {sum[10:0], 1'b0} + {11'd0, p} + {11'd0, q};

            if (period == 5'd1) begin
                if (have_word) begin
                    dout <= {sum[10:0], 1'b0} + {11'd0, p} + {11'd0, q};
                    drdy <= 1'b1;
                end
            end

            if (period == 5'd30)
                have_word <= 1'b1;

            started <= 1'b1;
            if (started && period == 5'd31)
                startup <= 1'b0;
        end
    end

    // strobe from the falling edge of a comparison period to the falling edge after it
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            stb <= 1'b0;
        else
            stb <= is_compare(period);
    end

    // CLKD and CLKM retiming
    logic [MEMORIES-1:0] memory_clkd;
    logic [ROUTES-1:0]   route_clkd;
    logic [ROUTES-1:0]   route_clkm;

    always_ff @(posedge clkd or negedge rst_n) begin
        if (!rst_n) begin
            memory_clkd <= '0;
            route_clkd  <= '0;
        end else begin
            memory_clkd <= memory_clk;
            route_clkd  <= route_clk;
        end
    end

    always_ff @(posedge clkm or negedge rst_n) begin
        if (!rst_n)
            route_clkm <= '0;
        else
            route_clkm <= route_clkd;
    end

    // memory switch opens with CLK, closes with CLKD
    logic [MEMORIES-1:0] memory;
    assign memory = memory_clk & memory_clkd;

    assign {ma2, ma1, mp3, mn2, mn1} = memory;
    // every switch and dummy stays open in reset
    assign {ma2b, ma1b, mp3b, mn2b, mn1b} = ~memory & {MEMORIES{rst_n}};

    // make on CLKD, break on CLKM
    logic [ROUTES-1:0] route;
    assign route = route_clkd | route_clkm;

    assign {rid, r2d, r2r, r2s, r1d, r1r, r1s, cvd, t2i, t2s, t1c, t1s} = route;

endmodule
