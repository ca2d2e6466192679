`timescale 1ns / 1ps

module test_mode_ctrl #(
    parameter logic [15:0] KEY = 16'hC3A5
) (
    input  logic       tck,
    input  logic       tdi,
    input  logic       en,
    input  logic       vddc_good,
    output logic [2:0] sel
);

  typedef enum logic [1:0] {
    IDLE,
    COMMAND
  } state_t;

  localparam logic [2:0] SEL_OFF = 3'b000;
  localparam logic [2:0] SEL_BIAS = 3'b001;
  localparam logic [2:0] SEL_MODULATION = 3'b010;
  localparam logic [2:0] SEL_TAP_A = 3'b011;
  localparam logic [2:0] SEL_TAP_B = 3'b111;

  // reset held by either input, asynchronous so that no clock is needed to clear the pin
  // always_comb rather than assign: it runs once at time zero after the registers wait on their edge, so a
  // reset held low from the start still reaches them in simulation
  logic rst_n;
  always_comb rst_n = en & vddc_good;

  state_t state;
  logic [14:0] key_shift;
  logic [2:0] command_shift;
  logic [1:0] bit_count;

  logic [15:0] key_next;
  logic [3:0] command_next;
  assign key_next = {key_shift, tdi};
  assign command_next = {command_shift, tdi};

  always_ff @(posedge tck or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      key_shift <= '0;
      command_shift <= '0;
      bit_count <= '0;
      sel <= SEL_OFF;
    end else begin
      case (state)
        IDLE: begin
          key_shift <= key_next[14:0];
          bit_count <= '0;
          if (key_next == KEY) state <= COMMAND;
        end

        COMMAND: begin
          command_shift <= command_next[2:0];
          bit_count <= bit_count + 2'd1;
          if (bit_count == 2'd3) begin
            case (command_next)
              4'b0000: sel <= SEL_OFF;
              4'b0001: sel <= SEL_BIAS;
              4'b0010: sel <= SEL_MODULATION;
              4'b0100: sel <= SEL_TAP_A;
              4'b1100: sel <= SEL_TAP_B;
              default: begin
                // an unknown command leaves test mode, so the key must be entered again
                sel <= SEL_OFF;
                state <= IDLE;
                key_shift <= '0;
              end
            endcase
          end
        end

        default: begin
          state <= IDLE;
          key_shift <= '0;
          sel <= SEL_OFF;
        end
      endcase
    end
  end

endmodule
