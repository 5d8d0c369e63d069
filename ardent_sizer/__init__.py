from ardent_sizer.errors import SizerError

__all__ = ["SizerError"]
