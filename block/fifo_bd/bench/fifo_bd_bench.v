// ----------------------------------------------------------------------------
// fifo_bd_bench.v      gate-level stream test of fifo_bd
// ----------------------------------------------------------------------------

`timescale 1ns/10ps

module fifo_bd_bench;

    // stream, seed and times in ns
    localparam integer STREAM = 64;
    localparam integer BURST  = 32;
    localparam integer SKIP   = 8;
    localparam integer SEED   = 3911;
    localparam real    HOLD   = 0.2;
    localparam real    LIMIT  = 20000.0;

    reg        rst_n;
    reg        rin;
    reg        aout;
    reg  [7:0] din;
    wire       ain;
    wire       rout;
    wire [7:0] dout;

    fifo_bd dut (.rst_n(rst_n), .rin(rin), .ain(ain), .din(din),
                 .rout(rout), .aout(aout), .dout(dout));

    // Icarus takes the kit cells' and the wires' delays from the SDF but
    // skips every COND entry, so the library's cells keep their specify
    // delays.
`ifdef SDF_FILE
    initial $sdf_annotate(`SDF_FILE, dut);
`endif

    reg  [7:0]      bytes [0:STREAM+BURST-1];
    integer         seed;
    integer         sender_seed;
    integer         receiver_seed;
    integer         checking;
    integer         errors;
    integer         received;
    integer         burst;
    integer         accepted;
    integer         delivered;
    integer         peak;
    integer         index;
    real            first_rise;
    real            last_rise;

    event ain_rose;
    event ain_fell;
    event rout_rose;
    event rout_fell;

    // ------------------------------------------------------------------------
    // Environment delays
    // ------------------------------------------------------------------------

    // Delays in ns. The receiver is slow in the second quarter of the stream,
    // so the FIFO fills, and the sender in the third, so it drains again.
    function real sender_pause(input integer number);
        begin
            if (number / (STREAM / 4) == 2)
                sender_pause = 4.0 + ($unsigned($random(sender_seed)) % 80) / 10.0;
            else
                sender_pause = ($unsigned($random(sender_seed)) % 30) / 10.0;
        end
    endfunction

    function real receiver_pause(input integer number);
        begin
            if (number / (STREAM / 4) == 1)
                receiver_pause = 4.0 + ($unsigned($random(receiver_seed)) % 80) / 10.0;
            else
                receiver_pause = ($unsigned($random(receiver_seed)) % 30) / 10.0;
        end
    endfunction

    // ------------------------------------------------------------------------
    // Handshake monitors
    // ------------------------------------------------------------------------

    // The environment waits on these events rather than on the ports, so
    // every edge is checked before the environment answers it in the same
    // time step.
    always @(ain) begin
        if (checking) begin
            if (ain !== 1'b0 && ain !== 1'b1)
                fault("ain is neither high nor low");
            else if (ain === 1'b1 && rin !== 1'b1)
                fault("ain rose while rin was low");
            else if (ain === 1'b0 && rin !== 1'b0)
                fault("ain fell while rin was high");
        end
        if (ain === 1'b1) begin
            accepted = accepted + 1;
            -> ain_rose;
        end
        else if (ain === 1'b0)
            -> ain_fell;
    end

    always @(rout) begin
        if (checking) begin
            if (rout !== 1'b0 && rout !== 1'b1)
                fault("rout is neither high nor low");
            else if (rout === 1'b1 && aout !== 1'b0)
                fault("rout rose while aout was high");
            else if (rout === 1'b0 && aout !== 1'b1)
                fault("rout fell while aout was low");
        end
        // bytes held, counting the one now on dout
        if (rout === 1'b1) begin
            delivered = delivered + 1;
            if (accepted - delivered + 1 > peak)
                peak = accepted - delivered + 1;
            -> rout_rose;
        end
        else if (rout === 1'b0)
            -> rout_fell;
    end

    always @(dout)
        if (checking && rout === 1'b1 && aout === 1'b0)
            fault("dout changed while rout was high");

    // GasP lane, idle after reset
    always @(dut.gasp_wire or dut.gasp_enable)
        if (checking)
            fault("the GasP lane moved after reset");

    task fault(input [8*64:1] text);
        begin
            errors = errors + 1;
            $display("bench: %0.2f ns: %0s", $realtime, text);
        end
    endtask

    // ------------------------------------------------------------------------
    // Sender and receiver
    // ------------------------------------------------------------------------

    task send(input integer first, input integer count, input integer paced);
        integer number;
        begin
            for (number = first; number < first + count; number = number + 1) begin
                if (paced)
                    #(sender_pause(number));
                din = bytes[number];
                rin = 1'b1;
                @(ain_rose);

                // din goes unknown once its hold is over, so a latch left
                // open passes x to the receiver
                fork
                    #(HOLD) din = 8'bx;
                    if (paced) #(sender_pause(number)) rin = 1'b0;
                    else rin = 1'b0;
                join
                if (ain !== 1'b0)
                    @(ain_fell);
            end
        end
    endtask

    task receive(input integer first, input integer count, input integer paced);
        integer   number;
        reg [7:0] value;
        begin
            for (number = first; number < first + count; number = number + 1) begin
                @(rout_rose);
                value = dout;
                if (value !== bytes[number]) begin
                    errors = errors + 1;
                    $display("bench: %0.2f ns: byte %0d read %h, sent %h",
                             $realtime, number, value, bytes[number]);
                end
                if (paced) begin
                    received = received + 1;
                    #(receiver_pause(number));
                end
                else begin
                    burst = burst + 1;
                    if (burst == SKIP + 1)
                        first_rise = $realtime;
                    last_rise = $realtime;
                end
                aout = 1'b1;
                @(rout_fell);
                if (paced)
                    #(receiver_pause(number));
                aout = 1'b0;
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Result
    // ------------------------------------------------------------------------

    task report(input integer timeout);
        real cycle;
        begin
            cycle = 0.0;
            if (burst > SKIP + 1)
                cycle = (last_rise - first_rise) / (burst - SKIP - 1);
            $display("RESULT bytes=%0d errors=%0d timeout=%0d peak=%0d burst=%0d cycle_ns=%0.3f end_ns=%0.1f",
                     received, errors, timeout, peak, burst, cycle, $realtime);
            $finish(0);
        end
    endtask

    initial begin
        #(LIMIT);
        report(1);
    end

    // ------------------------------------------------------------------------
    // Test
    // ------------------------------------------------------------------------

    initial begin
        seed = SEED;
        sender_seed = SEED + 1;
        receiver_seed = SEED + 2;
        for (index = 0; index < STREAM + BURST; index = index + 1)
            bytes[index] = $random(seed);
        checking = 0;
        errors = 0;
        received = 0;
        burst = 0;
        accepted = 0;
        delivered = 0;
        peak = 0;

        // reset
        rst_n = 1'b0;
        rin = 1'b0;
        aout = 1'b0;
        din = 8'h00;
        #20;
        if (ain !== 1'b0 || rout !== 1'b0 || dout !== 8'h00)
            fault("reset left ain, rout or dout other than low");
        if (dut.ring_0 !== 9'b0 || dut.ring_1 !== 9'b0)
            fault("reset left a rail of the single-track lane other than low");
        if (dut.gasp_wire !== 9'h1ff)
            fault("reset left a wire of the GasP lane other than high");
        if (dut.gasp_enable !== 9'h0)
            fault("reset left a G of the GasP lane other than low");
        rst_n = 1'b1;
        #10;
        if (dut.ring_0 !== 9'b0 || dut.ring_1 !== 9'b0)
            fault("the single-track lane left its empty state after reset");
        if (dut.gasp_wire !== 9'h1ff || dut.gasp_enable !== 9'h0)
            fault("the GasP lane left its empty state after reset");
        checking = 1;

        // paced stream
        fork
            send(0, STREAM, 1);
            receive(0, STREAM, 1);
        join
        #10;

        // burst at once
        fork
            send(STREAM, BURST, 0);
            receive(STREAM, BURST, 0);
        join
        report(0);
    end

endmodule
