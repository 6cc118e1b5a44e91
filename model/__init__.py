# ----------------------------------------------------------------------------
# __init__.py  rctune model of tuning errors and noise
# ----------------------------------------------------------------------------
from . import noise
from .corner import CornerFileError, master_from_corner, read_corner, slave_from_corner, write_corner
from .master import Master, final_word
from .slave import Slave, SlaveError
from .sweep import tuning_error, words_reached

__all__ = ["CornerFileError", "Master", "Slave", "SlaveError", "final_word", "master_from_corner",
           "read_corner", "slave_from_corner", "tuning_error", "words_reached", "write_corner"]
