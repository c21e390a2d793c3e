`timescale 1ns / 1ns

module lgw_trim (
    input  logic       clk,
    input  logic       por_n,
    input  logic       start,
    input  logic       target,
    input  logic       cmp_out,
    input  logic       ovcmp_out,
    output logic [4:0] trim,
    output logic [4:0] ovtrim,
    output logic       preset,
    output logic       done
);

  localparam int PresetClocks = 2;
  localparam int WaitClocks = 16;

  typedef enum logic [1:0] {
    Idle,
    Presetting,
    Waiting
  } state_t;

  state_t state;
  logic [4:0] code;
  logic [4:0] ovcode;
  logic       overvoltage;
  logic [4:0] trial;
  logic [4:0] decided;
  logic       drop;
  logic [2:0] bit_index;
  logic [4:0] count;
  logic [2:0] start_sync;
  logic [1:0] target_sync;
  logic       launch;
  logic [1:0] cmp_sync;
  logic [1:0] ovcmp_sync;

  // the search runs in offset binary, and the pins are two's complement
  assign trim   = {~code[4], code[3:0]};
  assign ovtrim = {~ovcode[4], ovcode[3:0]};

  // a search begins on the rising edge of start, so a start held high runs once
  assign launch = start_sync[1] & ~start_sync[2];

  // synchronisers
  // start_sync resets high, so that a start already high when por_n rises is not taken as an edge
  // and no search runs on a rail that is not the tester's.
  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      start_sync  <= 3'b111;
      target_sync <= 2'b00;
      cmp_sync    <= 2'b00;
      ovcmp_sync  <= 2'b00;
    end else begin
      start_sync  <= {start_sync[1:0], start};
      target_sync <= {target_sync[0], target};
      cmp_sync    <= {cmp_sync[0], cmp_out};
      ovcmp_sync  <= {ovcmp_sync[0], ovcmp_out};
    end
  end

  // decision on the code under search
  // A good rail means the trial code trips below the forced 1.50 V, and a rail below the
  // overvoltage trip means the trial code trips above the forced 2.10 V, so the brown-out search
  // drops its bit on a 1 and the overvoltage search keeps it on a 1.
  assign trial = overvoltage ? ovcode : code;
  assign drop  = overvoltage ? ~ovcmp_sync[1] : cmp_sync[1];

  always_comb begin
    decided = trial;
    if (drop) decided[bit_index] = 1'b0;
    if (bit_index != 3'd0) decided[bit_index-3'd1] = 1'b1;
  end

  // search
  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      state       <= Idle;
      code        <= 5'b10000;
      ovcode      <= 5'b10000;
      overvoltage <= 1'b0;
      bit_index   <= 3'd4;
      count       <= 5'd0;
      preset      <= 1'b0;
      done        <= 1'b0;
    end else begin
      case (state)
        Idle: begin
          if (launch) begin
            state       <= Presetting;
            overvoltage <= target_sync[1];
            if (target_sync[1]) ovcode <= 5'b10000;
            else code <= 5'b10000;
            bit_index <= 3'd4;
            count     <= 5'd0;
            preset    <= 1'b1;
            done      <= 1'b0;
          end
        end

        Presetting: begin
          if (count == PresetClocks - 1) begin
            state  <= Waiting;
            count  <= 5'd0;
            preset <= 1'b0;
          end else begin
            count <= count + 5'd1;
          end
        end

        Waiting: begin
          if (count == WaitClocks - 1) begin
            if (overvoltage) ovcode <= decided;
            else code <= decided;
            count <= 5'd0;
            if (bit_index == 3'd0) begin
              state <= Idle;
              done  <= 1'b1;
            end else begin
              state     <= Presetting;
              bit_index <= bit_index - 3'd1;
              preset    <= 1'b1;
            end
          end else begin
            count <= count + 5'd1;
          end
        end

        default: state <= Idle;
      endcase
    end
  end

endmodule
