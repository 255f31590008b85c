// Control logic of the Nahvel PLL: start-up, band search, pump trim, lock detection and APB registers.

// RESET SYNCHRONISER
// Asserts with presetn and releases on the second edge of its own clock.
module nahvel_reset_sync (
  input  logic clk,
  input  logic presetn,
  output logic rstn
);
  logic meta;

  always_ff @(posedge clk or negedge presetn)
    if (!presetn) {rstn, meta} <= 2'b00;
    else          {rstn, meta} <= {meta, 1'b1};
endmodule

// BUS SYNCHRONISER
// Two flops, then the output takes the bus only when two successive samples agree, so a
// quasi-static bus never shows a mix of old and new bits.
module nahvel_sync_bus #(
  parameter int WIDTH = 1,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             clk,
  input  logic             rstn,
  input  logic [WIDTH-1:0] in,
  output logic [WIDTH-1:0] out
);
  logic [WIDTH-1:0] meta, sample;

  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      meta   <= RESET;
      sample <= RESET;
      out    <= RESET;
    end else begin
      meta   <= in;
      sample <= meta;
      if (sample == meta) out <= sample;
    end
endmodule

// TOGGLE SYNCHRONISER
// One pulse in the receiving domain for every change of a toggle in the sending domain.
module nahvel_sync_toggle (
  input  logic clk,
  input  logic rstn,
  input  logic toggle,
  output logic pulse
);
  logic [2:0] stages;

  always_ff @(posedge clk or negedge rstn)
    if (!rstn) stages <= '0;
    else       stages <= {stages[1:0], toggle};

  assign pulse = stages[2] ^ stages[1];
endmodule

module nahvel_ctrl (
  // APB
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  // loop
  input  logic        ref_clk,    // reference, 100 MHz
  input  logic        fdiv,       // divided oscillator
  input  logic        late,       // up or dn high four delay cells past its edge
  output logic [3:0]  band,
  output logic [3:0]  trim,
  output logic        preset,
  output logic        en_bias,
  output logic        en_vco,
  output logic        en_cp,
  output logic        en_pfd,
  output logic        div_rstn,
  output logic        lock,
  output logic        irq
);

  `include "nahvel_trim_table.svh"

  localparam logic [10:0] TARGET      = 11'd256;  // both fdiv edges over the window
  localparam logic [9:0]  WINDOW_RISE = 10'd128;  // rising fdiv edges over the window in lock
  localparam logic [7:0]  WINDOW      = 8'd128;   // reference cycles a count
  localparam logic [7:0]  BIAS_WAIT   = 8'd64;
  localparam logic [7:0]  HOLD_WAIT   = 8'd8;     // divider and detector in reset before closing

  // Sequencer states, as read in STATUS
  localparam logic [3:0] S_OFF     = 4'd0;
  localparam logic [3:0] S_BIAS    = 4'd1;
  localparam logic [3:0] S_VCO     = 4'd2;
  localparam logic [3:0] S_WAIT    = 4'd3;
  localparam logic [3:0] S_COUNT   = 4'd4;
  localparam logic [3:0] S_DECIDE  = 4'd5;
  localparam logic [3:0] S_HOLD    = 4'd6;
  localparam logic [3:0] S_LOCKING = 4'd7;
  localparam logic [3:0] S_LOCKED  = 4'd8;
  localparam logic [3:0] S_FAIL    = 4'd9;

  // Register addresses
  localparam logic [7:0] A_CTRL   = 8'h00;
  localparam logic [7:0] A_STATUS = 8'h04;
  localparam logic [7:0] A_COUNT  = 8'h08;
  localparam logic [7:0] A_WINDOW = 8'h0c;
  localparam logic [7:0] A_TRIM   = 8'h40;  // sixteen words, one entry each

  function automatic logic [9:0] gray_of(input logic [9:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [9:0] binary_of(input logic [9:0] gray);
    logic [9:0] value;
    value[9] = gray[9];
    for (int i = 8; i >= 0; i--) value[i] = value[i+1] ^ gray[i];
    return value;
  endfunction

  function automatic logic [10:0] distance(input logic [10:0] count);
    return (count >= TARGET) ? count - TARGET : TARGET - count;
  endfunction

  function automatic logic [2:0] ones(input logic [15:0] bits);
    logic [4:0] sum;
    sum = '0;
    for (int i = 0; i < 16; i++) sum = sum + bits[i];
    return (sum > 5'd7) ? 3'd7 : sum[2:0];
  endfunction

  // RESETS
  logic pclk_rstn, ref_rstn, fdiv_rstn;

  nahvel_reset_sync u_pclk_reset (.clk(pclk),    .presetn, .rstn(pclk_rstn));
  nahvel_reset_sync u_ref_reset  (.clk(ref_clk), .presetn, .rstn(ref_rstn));
  nahvel_reset_sync u_fdiv_reset (.clk(fdiv),    .presetn, .rstn(fdiv_rstn));

  // FDIV DOMAIN

  // Gray counters, one on each fdiv edge
  logic [9:0] rise_binary, rise_gray, fall_binary, fall_gray;

  always_ff @(posedge fdiv or negedge fdiv_rstn)
    if (!fdiv_rstn) begin
      rise_binary <= '0;
      rise_gray   <= '0;
    end else begin
      rise_binary <= rise_binary + 10'd1;
      rise_gray   <= gray_of(rise_binary + 10'd1);
    end

  always_ff @(negedge fdiv or negedge fdiv_rstn)
    if (!fdiv_rstn) begin
      fall_binary <= '0;
      fall_gray   <= '0;
    end else begin
      fall_binary <= fall_binary + 10'd1;
      fall_gray   <= gray_of(fall_binary + 10'd1);
    end

  // Lost reference: 16 fdiv cycles without a change of the reference toggle
  logic       ref_toggle;
  logic [2:0] ref_seen;
  logic [4:0] ref_idle;
  logic       ref_lost_fdiv, ref_lost_event;

  always_ff @(posedge fdiv or negedge fdiv_rstn)
    if (!fdiv_rstn) begin
      ref_seen       <= '0;
      ref_idle       <= '0;
      ref_lost_fdiv  <= 1'b0;
      ref_lost_event <= 1'b0;
    end else begin
      ref_seen <= {ref_seen[1:0], ref_toggle};
      if (ref_seen[2] != ref_seen[1]) begin
        ref_idle      <= '0;
        ref_lost_fdiv <= 1'b0;
      end else if (ref_idle == 5'd15) begin
        ref_idle       <= 5'd16;
        ref_lost_fdiv  <= 1'b1;
        ref_lost_event <= ~ref_lost_event;
      end else if (ref_idle != 5'd16) begin
        ref_idle <= ref_idle + 5'd1;
      end
    end

  // REFERENCE DOMAIN

  always_ff @(posedge ref_clk or negedge ref_rstn)
    if (!ref_rstn) ref_toggle <= 1'b0;
    else           ref_toggle <= ~ref_toggle;

  // Counter samples on the falling reference edge, 5 ns from a locked rising fdiv edge
  logic [9:0] rise_meta, rise_sample, fall_meta, fall_sample;

  always_ff @(negedge ref_clk or negedge ref_rstn)
    if (!ref_rstn) begin
      rise_meta   <= '0;
      rise_sample <= '0;
      fall_meta   <= '0;
      fall_sample <= '0;
    end else begin
      rise_meta   <= rise_gray;
      rise_sample <= rise_meta;
      fall_meta   <= fall_gray;
      fall_sample <= fall_meta;
    end

  logic [9:0] rise_now, fall_now;

  always_ff @(posedge ref_clk or negedge ref_rstn)
    if (!ref_rstn) begin
      rise_now <= '0;
      fall_now <= '0;
    end else begin
      rise_now <= binary_of(rise_sample);
      fall_now <= binary_of(fall_sample);
    end

  // Settings from the APB domain
  logic        cfg_enable, cfg_manual;
  logic [3:0]  cfg_band, cfg_trim;
  logic [7:0]  cfg_settle, cfg_first, cfg_lock;
  logic [4:0]  cfg_tolerance;
  logic [63:0] cfg_table;

  logic        reg_enable, reg_manual, reg_irq_enable;
  logic [3:0]  reg_band, reg_trim;
  logic [7:0]  reg_settle, reg_first, reg_lock;
  logic [4:0]  reg_tolerance;
  logic [63:0] reg_table;

  localparam int CFG_WIDTH = 1 + 1 + 4 + 4 + 8 + 8 + 8 + 5 + 64;
  localparam logic [CFG_WIDTH-1:0] CFG_RESET =
    {1'b1, 1'b0, 4'd0, 4'd0, 8'd32, 8'd128, 8'd64, 5'd4, TRIM_RESET};

  nahvel_sync_bus #(.WIDTH(CFG_WIDTH), .RESET(CFG_RESET)) u_cfg_sync (
    .clk(ref_clk), .rstn(ref_rstn),
    .in({reg_enable, reg_manual, reg_band, reg_trim, reg_settle, reg_first, reg_lock,
         reg_tolerance, reg_table}),
    .out({cfg_enable, cfg_manual, cfg_band, cfg_trim, cfg_settle, cfg_first, cfg_lock,
          cfg_tolerance, cfg_table})
  );

  logic restart_toggle, restart_pulse, restart_due, ref_lost_pulse;

  nahvel_sync_toggle u_restart_sync (
    .clk(ref_clk), .rstn(ref_rstn), .toggle(restart_toggle), .pulse(restart_pulse));

  // The settings bus takes one clock more than the toggle, so the restart waits one clock to
  // search on the band and trim written with it.
  always_ff @(posedge ref_clk or negedge ref_rstn)
    if (!ref_rstn) restart_due <= 1'b0;
    else           restart_due <= restart_pulse;
  nahvel_sync_toggle u_lost_sync (
    .clk(ref_clk), .rstn(ref_rstn), .toggle(ref_lost_event), .pulse(ref_lost_pulse));

  logic [1:0] late_meta;
  logic       late_ref;

  always_ff @(posedge ref_clk or negedge ref_rstn)
    if (!ref_rstn) late_meta <= '0;
    else           late_meta <= {late_meta[0], late};

  assign late_ref = late_meta[1];

  // Sequencer and band search
  logic [3:0]  state, state_next;
  logic [7:0]  timer, timer_next, wait_cycles, wait_next;
  logic [2:0]  trial, trial_next;
  logic [3:0]  result, result_next, code, code_next;
  logic [3:0]  fourth_code, fourth_code_next;
  logic [10:0] fourth_count, fourth_count_next;
  logic [9:0]  rise_start, rise_start_next, fall_start, fall_start_next;
  logic [10:0] count, count_next;
  logic [9:0]  count_rise, count_rise_next;
  logic [15:0] late_history, late_history_next;
  logic        cal_fail, cal_fail_next;
  logic        loss_toggle, loss_next;

  logic [9:0]  rise_delta, fall_delta;
  logic [10:0] count_total;
  logic        fast;
  logic [3:0]  chosen_code;
  logic [10:0] chosen_count;
  logic [3:0]  trial_bit;

  assign rise_delta  = rise_now - rise_start;
  assign fall_delta  = fall_now - fall_start;
  assign count_total = {1'b0, rise_delta} + {1'b0, fall_delta};
  assign fast        = count > TARGET;
  assign trial_bit   = 4'b1000 >> trial;

  always_comb begin
    state_next        = state;
    timer_next        = timer + 8'd1;
    wait_next         = wait_cycles;
    trial_next        = trial;
    result_next       = result;
    code_next         = code;
    fourth_code_next  = fourth_code;
    fourth_count_next = fourth_count;
    rise_start_next   = rise_start;
    fall_start_next   = fall_start;
    count_next        = count;
    count_rise_next   = count_rise;
    late_history_next = late_history;
    cal_fail_next     = cal_fail;
    loss_next         = 1'b0;
    chosen_code       = code;
    chosen_count      = count;

    case (state)
      S_OFF: begin
        timer_next = '0;
        if (cfg_enable) state_next = S_BIAS;
      end

      S_BIAS:
        if (timer == BIAS_WAIT - 8'd1) begin
          state_next = S_VCO;
          timer_next = '0;
        end

      // Only the oscillator starts on this edge
      S_VCO:
        state_next = S_WAIT;

      S_WAIT:
        if (timer == wait_cycles - 8'd1) begin
          timer_next      = '0;
          rise_start_next = rise_now;
          fall_start_next = fall_now;
          state_next      = cfg_manual ? S_HOLD : S_COUNT;
        end

      S_COUNT:
        if (timer == WINDOW - 8'd1) begin
          count_next      = count_total;
          count_rise_next = rise_delta;
          state_next      = S_DECIDE;
        end

      // Fast keeps the trial bit. The fifth trial counts the neighbour across the target.
      S_DECIDE: begin
        timer_next = '0;
        wait_next  = cfg_settle;
        state_next = S_WAIT;
        if (trial < 3'd3) begin
          result_next = fast ? code : result;
          code_next   = (fast ? code : result) | (trial_bit >> 1);
          trial_next  = trial + 3'd1;
        end else if (trial == 3'd3) begin
          result_next       = fast ? code : result;
          fourth_code_next  = code;
          fourth_count_next = count;
          trial_next        = 3'd4;
          if (fast && code == 4'd15) state_next = S_HOLD;
          else                       code_next  = fast ? code + 4'd1 : code - 4'd1;
        end else begin
          state_next = S_HOLD;
          if (distance(fourth_count) <= distance(count)) begin
            chosen_code  = fourth_code;
            chosen_count = fourth_count;
          end
        end
        if (state_next == S_HOLD) begin
          code_next = chosen_code;
          if ((chosen_code == 4'd0 || chosen_code == 4'd15) &&
              distance(chosen_count) > {6'd0, cfg_tolerance}) begin
            state_next    = S_FAIL;
            cal_fail_next = 1'b1;
          end
        end
      end

      // Divider and detector are held, then released with preset on one edge
      S_HOLD:
        if (timer == HOLD_WAIT - 8'd1) begin
          timer_next = '0;
          state_next = S_LOCKING;
        end

      S_LOCKING:
        if (late_ref) begin
          timer_next = '0;
        end else if (timer == cfg_lock - 8'd1) begin
          timer_next      = '0;
          rise_start_next = rise_now;
          late_history_next = '0;
          state_next      = S_LOCKED;
        end

      // Loss: 4 late flags in 16 cycles, or a window whose rising count is off
      S_LOCKED: begin
        late_history_next = {late_history[14:0], late_ref};
        if (ones({late_history[14:0], late_ref}) >= 3'd4) loss_next = 1'b1;
        if (timer == WINDOW - 8'd1) begin
          timer_next      = '0;
          rise_start_next = rise_now;
          count_rise_next = rise_delta;
          if (rise_delta != WINDOW_RISE) loss_next = 1'b1;
        end
      end

      S_FAIL:
        timer_next = '0;

      default:
        state_next = S_OFF;
    endcase

    // Search again after a loss, a lost reference or a restart
    if (loss_next ||
        (ref_lost_pulse && state >= S_WAIT) ||
        (restart_due && state >= S_WAIT)) begin
      state_next    = S_WAIT;
      timer_next    = '0;
      wait_next     = cfg_first;
      trial_next    = '0;
      result_next   = '0;
      code_next     = cfg_manual ? cfg_band : 4'd8;
      cal_fail_next = 1'b0;
    end
    if (state == S_VCO) begin
      timer_next    = '0;
      wait_next     = cfg_first;
      trial_next    = '0;
      result_next   = '0;
      code_next     = cfg_manual ? cfg_band : 4'd8;
      cal_fail_next = 1'b0;
    end
    if (!cfg_enable) begin
      state_next    = S_OFF;
      cal_fail_next = 1'b0;
    end
  end

  // Outputs are flops decoded from the next state, so preset, div_rstn and en_pfd change on
  // one reference edge.
  always_ff @(posedge ref_clk or negedge ref_rstn)
    if (!ref_rstn) begin
      state        <= S_OFF;
      timer        <= '0;
      wait_cycles  <= 8'd128;
      trial        <= '0;
      result       <= '0;
      code         <= 4'd8;
      fourth_code  <= '0;
      fourth_count <= '0;
      rise_start   <= '0;
      fall_start   <= '0;
      count        <= '0;
      count_rise   <= '0;
      late_history <= '0;
      cal_fail     <= 1'b0;
      loss_toggle  <= 1'b0;
      band         <= 4'd8;
      trim         <= '0;
      preset       <= 1'b0;
      en_bias      <= 1'b0;
      en_vco       <= 1'b0;
      en_cp        <= 1'b0;
      en_pfd       <= 1'b0;
      div_rstn     <= 1'b0;
    end else begin
      state        <= state_next;
      timer        <= timer_next;
      wait_cycles  <= wait_next;
      trial        <= trial_next;
      result       <= result_next;
      code         <= code_next;
      fourth_code  <= fourth_code_next;
      fourth_count <= fourth_count_next;
      rise_start   <= rise_start_next;
      fall_start   <= fall_start_next;
      count        <= count_next;
      count_rise   <= count_rise_next;
      late_history <= late_history_next;
      cal_fail     <= cal_fail_next;
      loss_toggle  <= loss_toggle ^ loss_next;
      band         <= code_next;
      trim         <= cfg_manual ? cfg_trim : cfg_table[4*code_next +: 4];
      preset       <= (state_next >= S_WAIT && state_next <= S_HOLD) || state_next == S_FAIL;
      en_bias      <= state_next != S_OFF;
      en_vco       <= state_next >= S_VCO;
      en_cp        <= state_next >= S_WAIT;
      en_pfd       <= state_next == S_LOCKING || state_next == S_LOCKED;
      div_rstn     <= (state_next >= S_WAIT && state_next <= S_DECIDE) ||
                      state_next == S_LOCKING || state_next == S_LOCKED;
    end

  // APB DOMAIN

  logic        lock_ref_p, cal_fail_p;
  logic [3:0]  band_p, trim_p, state_p;
  logic [10:0] count_p;
  logic [9:0]  count_rise_p;
  logic        ref_lost_p, ref_lost_seen, loss_pulse;
  logic        lost_sticky, lock_block;

  nahvel_sync_bus #(.WIDTH(1 + 1 + 4 + 4 + 4 + 11 + 10)) u_status_sync (
    .clk(pclk), .rstn(pclk_rstn),
    .in({state == S_LOCKED, cal_fail, band, trim, state, count, count_rise}),
    .out({lock_ref_p, cal_fail_p, band_p, trim_p, state_p, count_p, count_rise_p})
  );

  nahvel_sync_bus #(.WIDTH(1)) u_ref_lost_sync (
    .clk(pclk), .rstn(pclk_rstn), .in(ref_lost_fdiv), .out(ref_lost_p));

  nahvel_sync_toggle u_loss_sync (
    .clk(pclk), .rstn(pclk_rstn), .toggle(loss_toggle), .pulse(loss_pulse));

  // Register access
  logic        setup, write;
  logic        mapped;
  logic [31:0] read_data;

  assign setup  = psel && !penable;
  assign write  = psel && penable && pwrite;
  assign pready = 1'b1;

  always_comb begin
    mapped    = 1'b1;
    read_data = '0;
    case (paddr)
      A_CTRL:   read_data = {20'd0, reg_trim, reg_band, reg_irq_enable, reg_manual, 1'b0, reg_enable};
      A_STATUS: read_data = {16'd0, state_p, trim_p, band_p, cal_fail_p, ref_lost_p, lost_sticky, lock};
      A_COUNT:  read_data = {6'd0, count_rise_p, 5'd0, count_p};
      A_WINDOW: read_data = {3'd0, reg_tolerance, reg_lock, reg_first, reg_settle};
      default:
        if (paddr[7:6] == 2'b01 && paddr[1:0] == 2'b00) read_data = {28'd0, reg_table[4*paddr[5:2] +: 4]};
        else mapped = 1'b0;
    endcase
  end

  always_ff @(posedge pclk or negedge pclk_rstn)
    if (!pclk_rstn) begin
      prdata         <= '0;
      pslverr        <= 1'b0;
      reg_enable     <= 1'b1;
      reg_manual     <= 1'b0;
      reg_irq_enable <= 1'b1;
      reg_band       <= '0;
      reg_trim       <= '0;
      reg_settle     <= 8'd32;
      reg_first      <= 8'd128;
      reg_lock       <= 8'd64;
      reg_tolerance  <= 5'd4;
      reg_table      <= TRIM_RESET;
      restart_toggle <= 1'b0;
    end else begin
      pslverr <= setup && !mapped;
      if (setup && !pwrite) prdata <= read_data;
      if (write && mapped) begin
        case (paddr)
          A_CTRL: begin
            reg_enable     <= pwdata[0];
            restart_toggle <= restart_toggle ^ pwdata[1];
            reg_manual     <= pwdata[2];
            reg_irq_enable <= pwdata[3];
            reg_band       <= pwdata[7:4];
            reg_trim       <= pwdata[11:8];
          end
          A_WINDOW: begin
            reg_settle    <= pwdata[7:0];
            reg_first     <= pwdata[15:8];
            reg_lock      <= pwdata[23:16];
            reg_tolerance <= pwdata[28:24];
          end
          A_CTRL, A_STATUS, A_COUNT: ;
          default:
            reg_table[4*paddr[5:2] +: 4] <= pwdata[3:0];
        endcase
      end
    end

  // Lock, sticky loss and interrupt
  // A lost reference freezes the reference domain with its lock still set, so lock is held low
  // here until that domain has dropped it.
  always_ff @(posedge pclk or negedge pclk_rstn)
    if (!pclk_rstn) begin
      lock          <= 1'b0;
      lock_block    <= 1'b0;
      ref_lost_seen <= 1'b0;
      lost_sticky   <= 1'b0;
      irq           <= 1'b0;
    end else begin
      ref_lost_seen <= ref_lost_p;
      if (ref_lost_p)       lock_block <= 1'b1;
      else if (!lock_ref_p) lock_block <= 1'b0;
      lock <= lock_ref_p && !ref_lost_p && !lock_block;
      if (loss_pulse || (ref_lost_p && !ref_lost_seen && lock))
        lost_sticky <= 1'b1;
      else if (write && paddr == A_STATUS && pwdata[1])
        lost_sticky <= 1'b0;
      irq <= reg_irq_enable &&
             (lost_sticky || loss_pulse || (ref_lost_p && !ref_lost_seen && lock));
    end

endmodule
