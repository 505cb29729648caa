"""views"""


