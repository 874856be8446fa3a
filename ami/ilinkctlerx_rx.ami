(ilinkctlerx_rx

    (Description "ilinkctlerx 10 GBd NRZ receiver slice: pads, two CTLE stages, unity-gain buffer with offset DAC, half-rate one-tap direct-feedback DFE. Every figure comes from the parameter file of a corner, written from that corner's block simulations. AMI_Init equalises the victim and every aggressor row and returns the statistical eye at 1e-12 (DFE, aggressors, the file's noise and jitter) in its output parameters; the returned victim row holds the DFE's tap as an ideal decision (the previous bit's h1 taken off the next instant's UI, at the trained or given tap code), for a host that works from Init alone; AMI_GetWave applies the DFE from its own decisions.")

    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.1")
            (Description "IBIS-AMI version the model follows."))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_Init returns the impulse responses through the CTLE stages, buffer and summer; the victim's with the DFE's tap as an ideal decision."))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_GetWave applies the same chain and the half-rate DFE."))
        (Max_Init_Aggressors (Usage Info) (Type Integer) (Value 1)
            (Description "The neighbouring lane's far-end crosstalk row is equalised and counted in the eye."))
    )

    (Model_Specific
        (params_file (Usage In) (Type String) (Value "")
            (Description "Empty: the corner's own parameter file, ilinkctlerx_CORNER.params, read from the library's own folder (never from the host's working directory). Another file (the model's format) may be named here: an absolute path, or a relative one looked up in the host's working directory, then beside the library (a name both hold as different files is refused). Its corner must be the corner parameter's; the message names the full path read."))
        (corner (Usage In) (Type String) (List "tt" "ss_hot" "ss_cold" "ff_cold") (Default "tt")
            (Description "The corner: selects its parameter file, and with the codes at -1 its trained codes. This one parameter switches among the shipped corners. A file given in params_file may be of another corner (any name of letters, digits and underscores), sent with that corner's name."))
        (ctle1_code (Usage In) (Type Integer) (Range -1 -1 63)
            (Description "CTLE stage 1 code, rs + 8 cs. -1 (the default): the code the logic's training found on the model at the corner (the parameter file's trained codes)."))
        (ctle2_code (Usage In) (Type Integer) (Range -1 -1 63)
            (Description "CTLE stage 2 code, rs + 8 cs. -1 (the default): the corner's trained code."))
        (dfe_mode (Usage In) (Type String) (List "fixed" "off") (Default "fixed")
            (Description "fixed: the DFE tap is tap_code's h1 from the parameter file; off: no feedback."))
        (tap_code (Usage In) (Type Integer) (Range -1 -1 63)
            (Description "DFE tap DAC code: unipolar, code 0 is no tap and h1 grows with the code (the parameter file's tap_v: h1 at code 63 about 169 mV at tt, 161 to 172 mV over the four shipped corner files). -1 (the default): the corner's trained code."))
        (os_code (Usage In) (Type Integer) (Range -1 -1 127)
            (Description "Offset DAC code at the buffer: offset-binary, 64 is the middle (about zero), code 0 about +125 mV and 127 about -123 mV at the summer input at tt (the parameter file's os_v: +109 to +141 mV and -107 to -139 mV over the four shipped corner files). -1 (the default): the corner's trained code."))
        (trime_code (Usage In) (Type Integer) (Range -1 -1 127)
            (Description "Even slicer trim code, 7 bits: offset-binary, 64 is zero, a higher code raises the slicer's threshold; the threshold shift per code is the corner's parameter file's trim_v (entry 0 and entry 127 bound its range). -1 (the default): the corner's trained code."))
        (trimo_code (Usage In) (Type Integer) (Range -1 -1 127)
            (Description "Odd slicer trim code, 7 bits: offset-binary, 64 is zero, a higher code raises the slicer's threshold (the parameter file's trimo_v). -1 (the default): the corner's trained code."))
        (agg_edges (Usage In) (Type Integer) (Range 64 1 128)
            (Description "AMI_Init's statistical eye sweeps each aggressor row's edge offset over one UI in this many steps and keeps the worst, as the model bench (64); 1: the host's alignment alone."))
    )
)
