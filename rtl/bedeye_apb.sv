// -----------------------------------------------------------------------------
// bedeye_apb.sv   APB register block
// -----------------------------------------------------------------------------
module bedeye_apb #(
  parameter int NBITS = 16
) (
  input  logic        clk,
  input  logic        rst_n,

  // APB slave
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [11:0] paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // control
  output logic        start,
  output logic        error_clear,
  output logic        dfe_bypass,
  output logic        enable_offset,
  output logic        enable_sweep,
  output logic        enable_adapt,
  output logic        enable_resweep,
  output logic        enable_retrim,
  output logic        enable_monitor_trim,
  output logic        auto_start,
  output logic        tx_enable,

  // configuration
  output logic [5:0]  preset_vmid,
  output logic [6:0]  preset_h1,
  output logic [6:0]  preset_h2,
  output logic [15:0] pedestals,
  output logic [3:0]  coarse_max,
  output logic [89:0] coarse_steps,
  output logic [5:0]  half_width,
  output logic [55:0] timeouts,
  output logic [7:0]  cal_wait,
  output logic [7:0]  settle_base,
  output logic [7:0]  settle_slope,
  output logic [7:0]  dly_wait,
  output logic [15:0] code_words,
  output logic [15:0] scan_words,
  output logic [7:0]  move_wait,
  output logic [7:0]  start_wait,
  output logic [5:0]  cal_tap,
  output logic [3:0]  bit_select,
  output logic [7:0]  duty_settle,
  output logic [3:0]  duty_strobes,
  output logic        skip_duty,
  output logic        duty_write,

  // status
  input  logic [31:0] status,
  input  logic [31:0] bit_flags,
  input  logic [31:0] adapt_flags,
  input  logic [31:0] delay_state,
  input  logic [31:0] delay_edges,
  input  logic        restarted,
  input  logic [5:0]  duty,
  input  logic [2:0]  duty_state,

  // readback of the selected bit
  input  logic [101:0] sel_trim,
  input  logic [29:0]  sel_tap,
  input  logic [29:0]  sel_state,
  input  logic [55:0]  sel_levels,
  input  logic [19:0]  sel_flags,
  input  logic [15:0]  sel_errors
);

  // ===========================================================================
  // Address map
  // ===========================================================================
  localparam logic [11:0] ADDR_ID          = 12'h000;
  localparam logic [11:0] ADDR_CTRL        = 12'h004;
  localparam logic [11:0] ADDR_STATUS      = 12'h008;
  localparam logic [11:0] ADDR_BIT_FLAGS   = 12'h00c;
  localparam logic [11:0] ADDR_ADAPT_FLAGS = 12'h010;
  localparam logic [11:0] ADDR_PRESET      = 12'h014;
  localparam logic [11:0] ADDR_PEDESTAL    = 12'h018;
  localparam logic [11:0] ADDR_DELAY_CFG   = 12'h01c;
  localparam logic [11:0] ADDR_TIMEOUT0    = 12'h020;
  localparam logic [11:0] ADDR_TIMEOUT1    = 12'h024;
  localparam logic [11:0] ADDR_WAITS       = 12'h028;
  localparam logic [11:0] ADDR_SWEEP_CFG   = 12'h02c;
  localparam logic [11:0] ADDR_CAL_CFG     = 12'h030;
  localparam logic [11:0] ADDR_DELAY       = 12'h034;
  localparam logic [11:0] ADDR_EDGES       = 12'h038;
  localparam logic [11:0] ADDR_SCAN_CFG    = 12'h03c;
  localparam logic [11:0] ADDR_BIT_SELECT  = 12'h040;
  localparam logic [11:0] ADDR_TRIM0       = 12'h044;
  localparam logic [11:0] ADDR_TRIM1       = 12'h048;
  localparam logic [11:0] ADDR_TRIM2       = 12'h04c;
  localparam logic [11:0] ADDR_TRIM3       = 12'h050;
  localparam logic [11:0] ADDR_TAPS        = 12'h054;
  localparam logic [11:0] ADDR_VMID_H1     = 12'h058;
  localparam logic [11:0] ADDR_H2          = 12'h05c;
  localparam logic [11:0] ADDR_EDGES_A     = 12'h060;
  localparam logic [11:0] ADDR_EDGES_B     = 12'h064;
  localparam logic [11:0] ADDR_BIT_STATE   = 12'h068;
  localparam logic [11:0] ADDR_ERRORS      = 12'h06c;
  localparam logic [11:0] ADDR_EVENTS      = 12'h070;
  localparam logic [11:0] ADDR_DUTY_CFG    = 12'h074;
  localparam logic [11:0] ADDR_DUTY        = 12'h078;
  localparam logic [11:0] ADDR_DELAY_STEP0 = 12'h07c;
  localparam logic [11:0] ADDR_DELAY_STEP1 = 12'h080;
  localparam logic [11:0] ADDR_DELAY_STEP2 = 12'h084;

  // ===========================================================================
  // Writes
  // ===========================================================================
  logic        write;
  logic [10:0] ctrl;
  logic [31:0] preset;
  logic [9:0]  delay_cfg;
  logic [12:0] duty_cfg;
  logic [31:0] waits;
  logic [31:0] sweep_cfg;
  logic [15:0] scan_cfg;

  assign write = psel && penable && pwrite;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      // Taps are 4.73 mV at tt, tap k at (6 + k)/148 of vdd. Presets: vmid
      // 151 mV, h1 33 mV and h2 9.5 mV, half the typical pulse cursors.
      // Pedestals of 17 taps (80 mV) put each 32-tap window around the level
      // half an eye from the candidate. The calibration tap sits at 199 mV,
      // the middle level of the trim law. The coarse steps (24 half codes)
      // and the half-width (12 codes) suit the first delay line until the
      // delay table is written.
      ctrl         <= 11'h3fc;
      preset       <= {9'd0, 7'd2, 1'b0, 7'd7, 2'd0, 6'd26};
      pedestals    <= {8'hef, 8'd17};
      delay_cfg    <= {6'd12, 4'd12};
      coarse_steps <= {15{6'd24}};
      timeouts     <= {8'd4, 8'd2, 8'd39, 8'd15, 8'd52, 8'd15, 8'd2};
      duty_cfg     <= {1'b0, 4'd7, 8'd16};
      waits      <= {8'd8, 8'd9, 8'd16, 8'd8};
      sweep_cfg  <= {8'd64, 8'd2, 16'd256};
      scan_cfg   <= 16'd32;
      cal_tap    <= 6'd36;
      bit_select <= '0;
    end else begin
      ctrl[0]  <= 1'b0;
      ctrl[10] <= 1'b0;
      if (write)
        case (paddr)
          ADDR_CTRL:       ctrl                <= pwdata[10:0];
          ADDR_PRESET:     preset              <= pwdata;
          ADDR_PEDESTAL:   pedestals           <= pwdata[15:0];
          ADDR_DELAY_CFG:  delay_cfg           <= {pwdata[21:16], pwdata[3:0]};
          ADDR_TIMEOUT0:   timeouts[31:0]      <= pwdata;
          ADDR_TIMEOUT1:   timeouts[55:32]     <= pwdata[23:0];
          ADDR_WAITS:      waits               <= pwdata;
          ADDR_SWEEP_CFG:  sweep_cfg           <= pwdata;
          ADDR_SCAN_CFG:   scan_cfg            <= pwdata[15:0];
          ADDR_CAL_CFG:    cal_tap             <= pwdata[5:0];
          ADDR_BIT_SELECT: bit_select          <= pwdata[3:0];
          ADDR_DUTY_CFG:   duty_cfg            <= {pwdata[16], pwdata[11:0]};
          ADDR_DELAY_STEP0: coarse_steps[29:0]  <= pwdata[29:0];
          ADDR_DELAY_STEP1: coarse_steps[59:30] <= pwdata[29:0];
          ADDR_DELAY_STEP2: coarse_steps[89:60] <= pwdata[29:0];
          default: ;
        endcase
    end

  assign start               = ctrl[0];
  assign dfe_bypass          = ctrl[1];
  assign enable_offset       = ctrl[2];
  assign enable_sweep        = ctrl[3];
  assign enable_adapt        = ctrl[4];
  assign enable_resweep      = ctrl[5];
  assign enable_retrim       = ctrl[6];
  assign enable_monitor_trim = ctrl[7];
  assign auto_start          = ctrl[8];
  assign tx_enable           = ctrl[9];
  assign error_clear         = ctrl[10];

  assign preset_vmid  = preset[5:0];
  assign preset_h1    = preset[14:8];
  assign preset_h2    = preset[22:16];
  assign coarse_max   = delay_cfg[3:0];
  assign half_width   = delay_cfg[9:4];
  assign cal_wait     = waits[7:0];
  assign settle_base  = waits[15:8];
  assign settle_slope = waits[23:16];
  assign dly_wait     = waits[31:24];
  assign code_words   = sweep_cfg[15:0];
  assign scan_words   = scan_cfg;
  assign move_wait    = sweep_cfg[23:16];
  assign start_wait   = sweep_cfg[31:24];
  assign duty_settle  = duty_cfg[7:0];
  assign duty_strobes = duty_cfg[11:8];
  assign skip_duty    = duty_cfg[12];
  assign duty_write   = write && paddr == ADDR_DUTY;

  // ===========================================================================
  // Reads
  // ===========================================================================
  logic known;
  logic writable;

  always_comb begin
    known    = 1'b1;
    writable = 1'b0;
    prdata   = '0;
    case (paddr)
      ADDR_ID:          prdata = 32'hbede_0000 | 32'(NBITS);
      ADDR_CTRL:        begin prdata = {22'd0, ctrl[9:1], 1'b0}; writable = 1'b1; end
      ADDR_STATUS:      prdata = status;
      ADDR_BIT_FLAGS:   prdata = bit_flags;
      ADDR_ADAPT_FLAGS: prdata = adapt_flags;
      ADDR_PRESET:      begin prdata = preset;                     writable = 1'b1; end
      ADDR_PEDESTAL:    begin prdata = {16'd0, pedestals};         writable = 1'b1; end
      ADDR_DELAY_CFG:   begin prdata = {10'd0, delay_cfg[9:4], 12'd0, delay_cfg[3:0]}; writable = 1'b1; end
      ADDR_TIMEOUT0:    begin prdata = timeouts[31:0];             writable = 1'b1; end
      ADDR_TIMEOUT1:    begin prdata = {8'd0, timeouts[55:32]};    writable = 1'b1; end
      ADDR_WAITS:       begin prdata = waits;                      writable = 1'b1; end
      ADDR_SWEEP_CFG:   begin prdata = sweep_cfg;                  writable = 1'b1; end
      ADDR_CAL_CFG:     begin prdata = {26'd0, cal_tap};           writable = 1'b1; end
      ADDR_DELAY:       prdata = delay_state;
      ADDR_EDGES:       prdata = delay_edges;
      ADDR_SCAN_CFG:    begin prdata = {16'd0, scan_cfg};          writable = 1'b1; end
      ADDR_BIT_SELECT:  begin prdata = {28'd0, bit_select};        writable = 1'b1; end
      ADDR_TRIM0:       prdata = {2'd0, sel_trim[29:0]};
      ADDR_TRIM1:       prdata = {2'd0, sel_trim[59:30]};
      ADDR_TRIM2:       prdata = {2'd0, sel_trim[89:60]};
      ADDR_TRIM3:       prdata = {20'd0, sel_trim[101:90]};
      ADDR_TAPS:        prdata = {2'd0, sel_tap};
      ADDR_VMID_H1:     prdata = {6'd0, sel_state[19:10], 6'd0, sel_state[9:0]};
      ADDR_H2:          prdata = {22'd0, sel_state[29:20]};
      ADDR_EDGES_A:     prdata = {2'd0, sel_levels[23:18], 2'd0, sel_levels[17:12], 2'd0, sel_levels[11:6],
                                  2'd0, sel_levels[5:0]};
      ADDR_EDGES_B:     prdata = {2'd0, sel_levels[47:42], 2'd0, sel_levels[41:36], 2'd0, sel_levels[35:30],
                                  2'd0, sel_levels[29:24]};
      ADDR_BIT_STATE:   prdata = {4'd0, sel_levels[55], sel_flags, sel_levels[54:48]};
      ADDR_ERRORS:      prdata = {16'd0, sel_errors};
      ADDR_EVENTS:      prdata = {31'd0, restarted};
      ADDR_DUTY_CFG:    begin prdata = {15'd0, duty_cfg[12], 4'd0, duty_cfg[11:0]}; writable = 1'b1; end
      ADDR_DUTY:        begin prdata = {21'd0, duty_state, 2'd0, duty};  writable = 1'b1; end
      ADDR_DELAY_STEP0: begin prdata = {2'd0, coarse_steps[29:0]};  writable = 1'b1; end
      ADDR_DELAY_STEP1: begin prdata = {2'd0, coarse_steps[59:30]}; writable = 1'b1; end
      ADDR_DELAY_STEP2: begin prdata = {2'd0, coarse_steps[89:60]}; writable = 1'b1; end
      default:          known = 1'b0;
    endcase
    if (!psel) prdata = '0;
  end

  // Unmapped addresses and writes to read-only registers answer with an error
  assign pready  = 1'b1;
  assign pslverr = psel && penable && (!known || (pwrite && !writable));

endmodule
