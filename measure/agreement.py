"""Code differences between the model and the transistor conversion."""

from measure import conversion_post

INPUTS = conversion_post.LINEAR_INPUTS + [conversion_post.SIGN_INPUT] + conversion_post.END_INPUTS


def differences(model_codes, transistor_codes):
    """Largest |model - transistor| over the eight inputs, the sign case and the two ends."""
    if len(model_codes) != len(INPUTS) or len(transistor_codes) != len(INPUTS):
        raise ValueError(f"need {len(INPUTS)} codes from each, got {len(model_codes)} and {len(transistor_codes)}")
    gaps = [abs(model - transistor) for model, transistor in zip(model_codes, transistor_codes)]
    eight = len(conversion_post.LINEAR_INPUTS)
    return {
        "code_difference_lsb": float(max(gaps[:eight])),
        "sign_difference_lsb": float(gaps[eight]),
        "end_difference_lsb": float(max(gaps[eight + 1:])),
    }
