// sensif: a sensor interface, the synthesized block of `make synth-block`
// (flow/synth_block.sh). One clock CLK; the SPI pins are sampled in the CLK
// domain (two-flop synchronizers, SCK edges detected), so SCK must be slower
// than CLK/4.
//
// SPI (mode 0, MSB first, CS_N low for one 16-bit frame):
//   bit 15 W (1 write, 0 read), bits 14:11 address, bits 10:8 unused,
//   bits 7:0 data (write) / MISO shifts out the addressed register
//   from bit 7 on (read; the register is sampled at SCK's fall after
//   bit 8; the master samples MISO at SCK's rise).
// Registers:
//   0-7   scratch (8 x 8)
//   8     CTRL    [0] count enable, [1] clear counter (self-clearing),
//                 [2] IRQ enable, [7:4] GPO outputs
//   9,10  THRESH  16-bit threshold, low / high byte
//   11,12 COUNT   16-bit event counter: 11 the low byte, which also takes a
//                 snapshot of the high byte, read at 12
//   13    STATUS  [0] threshold reached (write 1 to clear)
//   14    ID      8'hA5 (read only)
//   15    EDGES   free-running count of SCK rising edges (read only)
// EVT: an asynchronous event input; each rising edge counts when enabled.
// IRQ: STATUS[0] & CTRL[2].
//
// Reset RST_N is active low; asynchronous when HATSEL_ASYNC_RESET is defined
// (the flow defines it when the library has a flop with asynchronous reset),
// otherwise synchronous. HATSEL_CLKGATE: see the scratch bank below.
`ifdef HATSEL_ASYNC_RESET
`define SENSIF_RST or negedge RST_N
`else
`define SENSIF_RST
`endif
module sensif (
  input CLK, RST_N,
  input SCK, CS_N, MOSI,
  output MISO,
  input EVT,
  output IRQ,
  output [3:0] GPO
);
  // ---- synchronizers and edge detection
  reg [2:0] sck_s, cs_s, mosi_s, evt_s;
  always @(posedge CLK `SENSIF_RST)
    if (!RST_N) begin
      sck_s <= 3'b000; cs_s <= 3'b111; mosi_s <= 3'b000; evt_s <= 3'b000;
    end else begin
      sck_s <= {sck_s[1:0], SCK}; cs_s <= {cs_s[1:0], CS_N};
      mosi_s <= {mosi_s[1:0], MOSI}; evt_s <= {evt_s[1:0], EVT};
    end
  wire sck_rise = sck_s[1] & ~sck_s[2];
  wire sck_fall = ~sck_s[1] & sck_s[2];
  wire selected = ~cs_s[1];
  wire evt_rise = evt_s[1] & ~evt_s[2];

  // ---- SPI frame
  reg [4:0] nbit;          // bits received in this frame
  reg [15:0] sh_in;
  reg [7:0] sh_out;
  reg out_loaded;
  wire [15:0] frame = {sh_in[14:0], mosi_s[1]};
  wire frame_done = selected & sck_rise & (nbit == 5'd15);
  wire [3:0] addr = sh_in[6:3];       // the read address, after 8 bits
  wire [7:0] rdata;

  always @(posedge CLK `SENSIF_RST)
    if (!RST_N) begin
      nbit <= 5'd0; sh_in <= 16'd0; sh_out <= 8'd0; out_loaded <= 1'b0;
    end else if (!selected) begin
      nbit <= 5'd0; out_loaded <= 1'b0;
    end else begin
      if (sck_rise) begin
        sh_in <= frame;
        nbit <= nbit + 5'd1;
      end
      if (sck_fall) begin
        if (nbit == 5'd8 && !out_loaded) begin
          sh_out <= rdata; out_loaded <= 1'b1;
        end else
          sh_out <= {sh_out[6:0], 1'b0};
      end
    end
  assign MISO = selected & out_loaded & sh_out[7];

  wire wr = frame_done & frame[15];
  wire [3:0] waddr = frame[14:11];
  wire [7:0] wdata = frame[7:0];
  wire rd_count = selected & sck_fall & (nbit == 5'd8) & !out_loaded & (addr == 4'd11);

  // ---- registers
  reg [7:0] scratch [0:7];
  reg [7:0] ctrl, thr_l, thr_h, snap_h, edges;
  reg [15:0] count;
  reg status;
  integer i;
  always @(posedge CLK `SENSIF_RST)
    if (!RST_N) begin
      ctrl <= 8'd0; thr_l <= 8'hff; thr_h <= 8'hff;
      snap_h <= 8'd0; edges <= 8'd0;
      count <= 16'd0; status <= 1'b0;
    end else begin
      if (wr && waddr == 4'd8) ctrl <= wdata;
      else ctrl[1] <= 1'b0;
      if (wr && waddr == 4'd9) thr_l <= wdata;
      if (wr && waddr == 4'd10) thr_h <= wdata;
      if (rd_count) snap_h <= count[15:8];
      if (selected && sck_rise) edges <= edges + 8'd1;
      if (ctrl[1]) count <= 16'd0;
      else if (ctrl[0] && evt_rise) count <= count + 16'd1;
      if (count >= {thr_h, thr_l} && ctrl[0]) status <= 1'b1;
      else if (wr && waddr == 4'd13 && wdata[0]) status <= 1'b0;
    end

  // the scratch bank on a gated clock when the library has an integrated
  // clock gate (the flow defines HATSEL_CLKGATE; OPENROAD_CLKGATE is the
  // platform's CLKGATE_MAP_FILE), else on CLK with enables
  wire scratch_we = wr & !waddr[3];
`ifdef HATSEL_CLKGATE
  wire gclk;
  OPENROAD_CLKGATE u_cg (.CK(CLK), .E(scratch_we | !RST_N), .GCK(gclk));
`else
  wire gclk = CLK;
`endif
  always @(posedge gclk `SENSIF_RST)
    if (!RST_N) begin
      for (i = 0; i < 8; i = i + 1) scratch[i] <= 8'd0;
    end else if (scratch_we)
      scratch[waddr[2:0]] <= wdata;

  reg [7:0] r;
  always @* begin
    case (addr)
      4'd8:  r = ctrl;
      4'd9:  r = thr_l;
      4'd10: r = thr_h;
      4'd11: r = count[7:0];
      4'd12: r = snap_h;
      4'd13: r = {7'd0, status};
      4'd14: r = 8'ha5;
      4'd15: r = edges;
      default: r = scratch[addr[2:0]];
    endcase
  end
  assign rdata = r;
  assign IRQ = status & ctrl[2];
  assign GPO = ctrl[7:4];
endmodule
