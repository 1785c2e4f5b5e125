# ------------------------------------------------------------------------------
# bent.tcl   A gate bent into an L beside a straight pair
# ------------------------------------------------------------------------------
paint::cell bent

# gate of one leg up and one foot to the right
paint::rect nfet  0.0 0.0 1.0 3.0
paint::rect nfet  1.0 0.0 3.0 1.0
paint::rect ndiff -0.5 0.0 0.0 3.0
paint::rect ndiff 1.0 1.0 3.0 1.5
paint::rect poly  0.0 3.0 1.0 3.3
paint::text G poly  0.0 3.0 1.0 3.3
paint::text S ndiff -0.5 0.0 0.0 3.0
paint::text D ndiff 1.0 1.0 3.0 1.5

# straight pair
paint::fet nfet_01v8 10.0 0.0 2.0 1.0 G S D
paint::fet nfet_01v8 15.0 0.0 2.0 1.0 G S E
