`timescale 1ns / 1ps

// Wake-up sequencer of the detector. While PD is high it holds the tail in
// reset and keeps READY and EN low. After PD falls, one flop synchronises the
// release and two more count clock edges, so RST falls and READY rises
// together on the third rising CLK edge. Once armed, RCLR held for one cycle
// gives exactly one cycle of RST while READY stays high.

module jords_seq (
    input  logic CLK,
    input  logic PD,
    input  logic RCLR,
    output logic RST,
    output logic EN,
    output logic READY
);

    logic awake;
    logic counted;

    // PD releases every flop at once. Only awake can change on the first edge,
    // because the others reload their reset value until it has risen, so awake
    // alone is the synchroniser and the only flop whose recovery time matters.

    // Wake-up count
    always_ff @(posedge CLK or posedge PD) begin
        if (PD) begin
            awake   <= 1'b0;
            counted <= 1'b0;
            READY   <= 1'b0;
        end else begin
            awake   <= 1'b1;
            counted <= awake;
            READY   <= counted;
        end
    end

    // Tail reset
    // RCLR during wake-up is ignored, since the tail is held in reset anyway.
    always_ff @(posedge CLK or posedge PD) begin
        if (PD)
            RST <= 1'b1;
        else
            RST <= !counted || (READY && RCLR);
    end

    assign EN = READY;

endmodule
