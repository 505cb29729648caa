"""tools"""


