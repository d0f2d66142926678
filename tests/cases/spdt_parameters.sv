// Round parameters for the model's own testbench, not a corner's fit
package spdt_parameters;
    localparam real G_TX_ON    = 0.45;
    localparam real G_TX_OFF   = 0.01;
    localparam real G_RX_ON    = 0.42;
    localparam real G_RX_OFF   = 0.005;
    localparam real G_ISO_TX   = 0.006;
    localparam real G_ISO_RX   = 0.02;
    localparam real VSAT       = 4.0;
    localparam real P          = 1.5;
    localparam real BREAK_RISE = 3.0;
    localparam real MAKE_RISE  = 8.0;
    localparam real TAU_RISE   = 2.0;
    localparam real BREAK_FALL = 4.0;
    localparam real MAKE_FALL  = 9.0;
    localparam real TAU_FALL   = 3.0;
endpackage
