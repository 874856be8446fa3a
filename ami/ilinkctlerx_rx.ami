(ilinkctlerx_rx

    (Description "ilinkctlerx 10 GBd NRZ receiver slice: pads, two CTLE stages, unity-gain buffer with offset DAC, half-rate one-tap direct-feedback DFE. Every figure comes from the parameter file of a corner, written from that corner's block simulations. AMI_Init equalises the victim and every aggressor row and returns the statistical eye at 1e-12 (DFE, aggressors, the file's noise and jitter) in its output parameters; AMI_GetWave adds the DFE.")

    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.1")
            (Description "IBIS-AMI version the model follows."))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_Init returns the impulse responses through the CTLE stages, buffer and summer."))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_GetWave applies the same chain and the half-rate DFE."))
        (Max_Init_Aggressors (Usage Info) (Type Integer) (Value 1)
            (Description "The neighbouring lane's far-end crosstalk row is equalised and counted in the eye."))
    )

    (Model_Specific
        (params_file (Usage In) (Type String) (Value "ilinkctlerx_tt.params")
            (Description "The corner's parameter set: the file the characterisation writes (path as the host sees it)."))
        (corner (Usage In) (Type String) (List "tt" "ss_hot" "ss_cold" "ff_cold") (Default "tt")
            (Description "The corner the parameter file must name."))
        (ctle1_code (Usage In) (Type Integer) (Range 36 0 63)
            (Description "CTLE stage 1 code, rs + 8 cs."))
        (ctle2_code (Usage In) (Type Integer) (Range 36 0 63)
            (Description "CTLE stage 2 code, rs + 8 cs."))
        (dfe_mode (Usage In) (Type String) (List "fixed" "off") (Default "fixed")
            (Description "fixed: the DFE tap is tap_code's h1 from the parameter file; off: no feedback."))
        (tap_code (Usage In) (Type Integer) (Range 32 0 63)
            (Description "DFE tap DAC code (offset-binary, 32 is zero)."))
        (os_code (Usage In) (Type Integer) (Range 64 0 127)
            (Description "Offset DAC code at the buffer (offset-binary, 64 is zero)."))
        (trime_code (Usage In) (Type Integer) (Range 32 0 63)
            (Description "Even slicer trim code (offset-binary, 32 is zero)."))
        (trimo_code (Usage In) (Type Integer) (Range 32 0 63)
            (Description "Odd slicer trim code (offset-binary, 32 is zero)."))
    )
)
