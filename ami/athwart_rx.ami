(athwart_rx

    (Description "athwart-lane receiver at 16 Gb/s, typical corner: two CTLE stages, limiting buffer and half-rate bang-bang clock recovery. Init returns the CTLE from the pads to the buffer input. GetWave returns the latch input and the recovered clock.")

    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0")
            (Description "IBIS-AMI version"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)
            (Description "Init convolves the channel with the CTLE"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True)
            (Description "GetWave runs the front end and the clock recovery"))
        (Max_Init_Aggressors (Usage Info) (Type Integer) (Value 8)
            (Description "aggressor rows that Init filters with the victim"))
        (Ignore_Bits (Usage Info) (Type Integer) (Value 400)
            (Description "bits before the clock recovery has pulled in"))
    )

    (Model_Specific
        (proportional_late_hz (Usage In) (Type Float) (Range 61052932.57 1e6 5e8)
            (Description "ring frequency step for one UI after a late vote"))
        (proportional_early_hz (Usage In) (Type Float) (Range -60129065.11 -5e8 -1e6)
            (Description "ring frequency step for one UI after an early vote"))
        (fine_step_hz (Usage In) (Type Float) (Range 4481454.19 0 1e8)
            (Description "ring frequency step of one fine code, in the band that holds 8 GHz nearest the middle fine code"))
        (integral_votes (Usage In) (Type Integer) (Range 32 1 16384)
            (Description "net decimated votes for one fine code, 2**(14 - gain) for the logic's integral gain"))
        (detector_latency_ui (Usage In) (Type Float) (Range 1.465152820522894 0.5 32)
            (Description "UI from an edge sample to its step at the ring, rounded to whole UI as the model does"))
        (quadrature_error_ui (Usage In) (Type Float) (Range -0.00331353772600812 -0.25 0.25)
            (Description "data sample ahead of half a UI after the edge sample"))
        (frequency_error_hz (Usage In) (Type Float) (Range 2240727.09 -5e8 5e8)
            (Description "ring's starting frequency above half the data rate"))
        (initial_phase_ui (Usage In) (Type Float) (Range 0 0 1)
            (Description "first edge sample after time zero"))
        (fine_steps (Usage Out) (Type Integer) (Value 0)
            (Description "net fine codes that the integral path has moved"))
    )
)
