# ------------------------------------------------------------------------------
# __init__.py : class-E design equations and design point
# ------------------------------------------------------------------------------

from .point import POINT, DesignPoint
from .network import spice_parameters
