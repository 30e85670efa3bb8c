# ==============================================================================
# errors.py   base class of every refusal
# ==============================================================================


class SynthesisError(Exception):
    """A refusal of the synthesiser or the abstract writer, printed as one line."""
