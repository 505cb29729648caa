"""char"""


