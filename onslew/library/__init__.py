"""library"""


